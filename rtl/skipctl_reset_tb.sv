`timescale 1ns / 1ps

module skipctl_reset_tb;

    // one controller for each level of REGDIS, CMP and CLK held through reset (0, 1, x, z),
    // every register starting unknown
    localparam int CASES = 64;

    logic en = 1'bx;
    logic clock = 1'b0;
    logic released = 1'b0;
    logic checking = 1'b0;
    logic pattern = 1'b0;
    logic [CASES-1:0] clkg, skip;
    logic [CASES-1:0] unknown_clkg = '0;
    logic [CASES-1:0] unknown_skip = '0;

    initial begin
        #0.25;
        forever #50 clock = ~clock;
    end

    function automatic logic held(input int mode);
        case (mode)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    for (genvar g = 0; g < CASES; g++) begin : cases
        localparam int REGDIS_MODE = g % 4;
        localparam int CMP_MODE = (g / 4) % 4;
        localparam int CLOCK_MODE = g / 16;
        logic clk_in, regdis_in, cmp_in;

        assign clk_in = (released || CLOCK_MODE == 0) ? clock : held(CLOCK_MODE);
        assign regdis_in = released ? REGDIS_MODE == 1 : held(REGDIS_MODE);
        assign cmp_in = released ? pattern : held(CMP_MODE);

        skipctl dut (.CLK(clk_in), .EN(en), .REGDIS(regdis_in), .CMP(cmp_in),
                     .CLKG(clkg[g]), .SKIP(skip[g]));

        always @(clkg[g], skip[g], checking) begin
            if (checking && ($isunknown(clkg[g]) || $isunknown(skip[g])) && !(unknown_clkg[g] || unknown_skip[g])) begin
                $display("%0.3f ns: case %0d (REGDIS %b, CMP %b, CLK mode %0d): CLKG %b SKIP %b",
                         $realtime, g, held(REGDIS_MODE), held(CMP_MODE), CLOCK_MODE,
                         clkg[g], skip[g]);
                unknown_clkg[g] = $isunknown(clkg[g]);
                unknown_skip[g] = $isunknown(skip[g]);
            end
        end
    end

    // a second look every nanosecond, for outputs that never change
    always #1 begin
        if (checking) begin
            for (int g = 0; g < CASES; g++) begin
                if ($isunknown(clkg[g])) unknown_clkg[g] = 1'b1;
                if ($isunknown(skip[g])) unknown_skip[g] = 1'b1;
            end
        end
    end

    always #130 pattern = ~pattern;

    initial begin
        // power-up with EN unknown, then reset
        #20.1 en = 1'b0;
        #1 checking = 1'b1;
        #400 released = 1'b1;
        #20 en = 1'b1;
        #4000;

        // a second reset with the inputs unknown again
        en = 1'b0;
        #20 released = 1'b0;
        #400 released = 1'b1;
        #20 en = 1'b1;
        #4000;

        $display("unknown_outputs = %0d", $countones(unknown_clkg) + $countones(unknown_skip));
        $finish;
    end

endmodule
