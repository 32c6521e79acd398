# sar_ctrl through the stock OpenROAD flow

PYTHON ?= python3
FLOW_RUN ?= build/flow

.PHONY: flow

flow:
	flow/run_flow.sh $(FLOW_RUN)
	$(PYTHON) benches/logic_flow.py --folder $(FLOW_RUN) --reports-only
