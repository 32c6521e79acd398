// Conversion sequence on the routed sar_ctrl netlist, dumped for power

`timescale 1ns/1ps

module power_tb;

    localparam real PERIOD = 62.5;
    localparam int BITS = 10;
    localparam int GROUPS = BITS - 1;
    localparam real VREF = 1.0;
    localparam real VCM = 0.5;

    // a -0.5 dBFS sine, 37 periods in the sequence so every conversion sees a new level
    localparam real AMPLITUDE = 0.944;
    localparam real CYCLES_IN_RUN = 37.0;

    int conversions_run = 300;
    int settle_frames = 4;

    logic       clk = 1'b0, rst_n = 1'b0, cmp = 1'b0;
    wire        sample, cmp_en, dvalid;
    wire  [8:0] cm, dn;
    wire  [9:0] dout;

    sar_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .sample (sample),
        .cmp_en (cmp_en),
        .cm     (cm),
        .dn     (dn),
        .dout   (dout),
        .dvalid (dvalid)
    );

    always #(PERIOD / 2) clk = !clk;

    // held input and expected codes
    real held_p = VCM, held_n = VCM;
    int sampled = 0;
    int expected[$];

    function automatic real input_at(int index);
        return AMPLITUDE * $sin(2.0 * 3.14159265358979 * CYCLES_IN_RUN * (index + 0.5) / conversions_run);
    endfunction

    function automatic int code_of(real vin);
        int code = $floor(vin / (2.0 * VREF / (1 << BITS))) + (1 << (BITS - 1));
        return code < 0 ? 0 : (code > (1 << BITS) - 1 ? (1 << BITS) - 1 : code);
    endfunction

    // declared out here: a variable declared in an always block is static and initialised once
    logic was_sampling = 1'b0;
    real vin;

    always @(posedge clk) begin
        #1;
        if (was_sampling && !sample) begin
            vin = input_at(sampled);
            held_p = VCM + vin / 2;
            held_n = VCM - vin / 2;
            expected.push_back(code_of(vin));
            sampled++;
        end
        was_sampling = sample;
    end

    // behavioural array and comparator: for a DN of 1 side P goes to VSSA and side N to VREF
    function automatic real top_plate(real held, bit side_p);
        real top = held;
        for (int k = 0; k < GROUPS; k++)
            if (!cm[k]) begin
                bit low = dn[k] == side_p;
                top += ((low ? 0.0 : VREF) - VCM) * (1 << k) / (1 << GROUPS);
            end
        return top;
    endfunction

    always @(negedge clk) begin
        #3;
        if (cmp_en)
            cmp = top_plate(held_p, 1'b1) >= top_plate(held_n, 1'b0);
    end

    // codes out
    int checked = 0, mismatches = 0, before_dump = 0;
    int code;

    always @(posedge clk) begin
        #2;
        if (dvalid && expected.size() > 0) begin
            code = expected.pop_front();
            checked++;
            if (dout !== code) begin
                if (mismatches < 10)
                    $display("mismatch: conversion %0d gave %0d, expected %0d", checked, dout, code);
                mismatches++;
            end
        end
    end

    initial begin
        string vcd;
        if (!$value$plusargs("vcd=%s", vcd))
            vcd = "power.vcd";
        void'($value$plusargs("conversions=%d", conversions_run));

        // reset, then a few frames before the dump starts
        repeat (4) @(posedge clk);
        #(PERIOD / 8) rst_n = 1'b1;
        repeat (settle_frames * 16) @(posedge clk);

        before_dump = checked;
        $dumpfile(vcd);
        $dumpvars(0, dut);
        wait (checked - before_dump >= conversions_run);
        @(posedge clk);
        $dumpflush;

        $display("conversions = %0d", checked - before_dump);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

    // a stalled frame ends the run without a count
    initial begin
        #1;
        repeat ((settle_frames + 2 * conversions_run) * 16) @(posedge clk);
        $display("timeout: %0d conversions checked", checked);
        $finish;
    end

endmodule
