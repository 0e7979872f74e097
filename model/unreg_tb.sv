`timescale 1ns / 1ps
`include "model_parameters.svh"
`include "model_supply.svh"

module unreg_tb;

    real vin, iload, vref, vout, iin;
    logic clk, en, regdis, skip;
    real total, lowest;
    integer samples;

    withy_pump #(`MODEL_PARAMETERS, .vstart(3.01)) dut (.*);

    initial begin
        vin = `MODEL_VIN;
        iload = `MODEL_ILOAD;
        vref = 1.2;
        regdis = 1'b1;
        clk = 1'b0;
        en = 1'b0;
        #20 en = 1'b1;
    end

    always #50 clk = ~clk;

    // ten whole clock cycles after 9 us, many time constants of the rail
    initial begin
        #9010;
        total = 0.0;
        lowest = 1.0e9;
        samples = 0;
        repeat (1000) begin
            #1;
            total = total + vout;
            samples = samples + 1;
            if (vout < lowest) lowest = vout;
        end
        $display("model_vout_avg = %.6f", total / samples);
        $display("model_vout_min = %.6f", lowest);
        $finish;
    end

endmodule
