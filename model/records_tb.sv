`timescale 1ns / 1ps
`include "model_parameters.svh"

// startup = 1: from 0 V at an EN edge, VOUT traced; startup = 0: regulated from near the trip
// level, and one line for every whole regulation period after settle
module records_tb #(
    parameter integer startup = 1,
    parameter real cload = 500e-12,
    parameter real vin_level = 1.62,
    parameter real iload_level = 100e-6,
    parameter real duration = 20e-6,
    parameter real settle = 20e-6,
    parameter real trace_step = 20e-9
);

    real vin, iload, vref, vout, iin;
    logic clk, en, regdis, skip;

    withy_pump #(`MODEL_PARAMETERS, .cload(cload), .vstart(startup ? 0.0 : 3.0)) dut (.*);

    initial begin
        vin = vin_level;
        iload = iload_level;
        vref = 1.2;
        regdis = 1'b0;
        clk = 1'b0;
        en = 1'b0;
        #300 en = 1'b1;
    end

    always #50 clk = ~clk;

    // start-up trace
    initial if (startup) begin
        $display("enable_us = 0.3");
        forever begin
            $display("trace %.4f %.6f %0d", $realtime * 1e-3, vout, skip === 1'b1);
            #(trace_step * 1e9);
        end
    end

    // regulation periods, SKIP falling to SKIP falling
    integer edges;
    real lowest, highest, vsum, isum, began;
    integer samples;
    logic open;

    initial begin
        open = 1'b0;
        edges = 0;
    end

    always @(negedge skip) if (!startup && $realtime >= settle * 1e9) begin
        if (open)
            $display("period %.3f %.3f %0d %.6f %.6f %.9g %.9g %0d", began, $realtime, edges, lowest, highest, vsum, isum, samples);
        open = 1'b1;
        began = $realtime;
        edges = 0;
        lowest = 1.0e9;
        highest = -1.0e9;
        vsum = 0.0;
        isum = 0.0;
        samples = 0;
    end

    always @(dut.clkg) if (open) edges = edges + 1;

    always #1 if (open) begin
        vsum = vsum + vout;
        isum = isum + iin;
        samples = samples + 1;
        if (vout < lowest) lowest = vout;
        if (vout > highest) highest = vout;
    end

    initial begin
        #(duration * 1e9);
        $finish;
    end

endmodule
