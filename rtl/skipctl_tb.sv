`timescale 1ns / 1ps

module skipctl_tb;

    localparam real HALF = 50.0;
    localparam int RANDOM_HALF_PERIODS = 4000;
    localparam int LOW_SUPPLY_HALF_PERIODS = 800;

    // CLK edges sit 0.25 ns off the whole nanosecond, so that no model update that runs on a
    // 1 ns grid can race a sampling edge
    localparam real CLK_OFFSET = 0.25;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic regdis = 1'b0;
    logic cmp_drive = 1'b0;
    logic closed_loop = 1'b0;
    real vin = 1.8;
    real iload = 10e-6;
    real vref = 1.2;

    logic cmp, cmp_rail, clkg, skip;
    real vout, iin;

    assign cmp = closed_loop ? cmp_rail : cmp_drive;

    skipctl dut (.CLK(clk), .EN(en), .REGDIS(regdis), .CMP(cmp), .CLKG(clkg), .SKIP(skip));
    pump_stage pump (.clkg(clkg), .en(en), .vin(vin), .iload(iload), .vout(vout), .iin(iin));
    rail_comparator comparator (.vout(vout), .vref(vref), .en(en), .cmp(cmp_rail));

    initial begin
        #(CLK_OFFSET);
        forever #(HALF) clk = ~clk;
    end

    // failures
    int failures = 0;

    task automatic report_failure(input string what);
        failures++;
        if (failures <= 20)
            $display("%0.3f ns: %s", $realtime, what);
    endtask

    // expected state, from the inputs sampled at each CLK edge
    // The first rising edge with EN high sets the synchroniser, the next falling edge releases
    // the rising-edge registers and the rising edge after it the falling-edge ones, so the
    // second rising edge is the first to act.
    int enabled_rises = 0;
    logic expected_clkg = 1'b0;
    logic expected_skip = 1'b0;
    logic go, active, clkg_before;
    real last_clk_edge = -1.0;
    real last_clkg_edge = -1.0;
    int pumped_edges = 0, held_edges = 0, regdis_edges = 0, resets = 0;

    always @(negedge en) begin
        enabled_rises = 0;
        expected_clkg = 1'b0;
        expected_skip = 1'b0;
        last_clkg_edge = -1.0;
        resets++;
        #0.01;
        if (clkg !== 1'b0 || skip !== 1'b0)
            report_failure("EN low does not clear CLKG and SKIP at once");
    end

    always @(clk) begin
        last_clk_edge = $realtime;
        go = regdis | ~cmp;
        clkg_before = clkg;
        if (clk && en)
            enabled_rises++;
        active = en && enabled_rises >= 2;
        if (active) begin
            expected_clkg = expected_clkg ^ go;
            expected_skip = ~go;
        end

        #1;
        if (!en) begin
            if (clkg !== 1'b0 || skip !== 1'b0)
                report_failure("CLKG or SKIP high while EN is low");
        end else begin
            if (clkg !== expected_clkg)
                report_failure($sformatf("CLKG is %b, expected %b", clkg, expected_clkg));
            if (skip !== expected_skip)
                report_failure($sformatf("SKIP is %b, expected %b", skip, expected_skip));
            if (active && go && clkg === clkg_before)
                report_failure(regdis ? "REGDIS high and CLKG held" : "CMP low and CLKG held");
            if (active && !go && clkg !== clkg_before)
                report_failure("CLKG moved while skipping");
            if (active && go) pumped_edges++;
            if (active && !go) held_edges++;
            if (active && regdis) regdis_edges++;
        end
    end

    // phase length and edge placement
    // A CLKG edge with EN low is the asynchronous clear, which may cut a phase.
    always @(clkg) begin
        if ($realtime > 0.0) begin
            if (!en) begin
                last_clkg_edge = -1.0;
            end else begin
                if ($realtime != last_clk_edge)
                    report_failure("CLKG moved between CLK edges");
                if (last_clkg_edge >= 0.0 && $realtime - last_clkg_edge < HALF - 0.001)
                    report_failure($sformatf("CLKG phase of %0.3f ns", $realtime - last_clkg_edge));
                last_clkg_edge = $realtime;
            end
        end
    end

    always @(skip) begin
        if ($realtime > 0.0 && en && $realtime != last_clk_edge)
            report_failure("SKIP moved between CLK edges");
    end

    // low-supply watch
    logic low_supply = 1'b0;
    int low_supply_clkg_edges = 0;

    always @(posedge cmp) if (low_supply) report_failure("CMP rose in the low-supply run");
    always @(posedge skip) if (low_supply) report_failure("SKIP asserted in the low-supply run");
    always @(clkg) if (low_supply) low_supply_clkg_edges++;

    // regulation watch
    logic regulating = 1'b0;
    int regulated_skips = 0;

    always @(posedge skip) if (regulating) regulated_skips++;

    // seeded stimulus
    int unsigned random_state;

    function automatic int unsigned draw(input int unsigned limit);
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return random_state % limit;
    endfunction

    // a change between 2 and 48 ns after an edge, away from the sampling instants
    task automatic after_edge(input real delay);
        @(clk);
        #(delay);
    endtask

    task automatic random_run(input int unsigned seed);
        int en_low_left;
        random_state = seed;
        en_low_left = 0;
        for (int i = 0; i < RANDOM_HALF_PERIODS; i++) begin
            after_edge(2.0 + draw(4600) / 100.0);
            if (en_low_left > 0) begin
                en_low_left--;
                if (en_low_left == 0)
                    en = 1'b1;
            end else if (draw(1000) < 4) begin
                en = 1'b0;
                en_low_left = 1 + draw(6);
            end
            if (draw(1000) < 300)
                cmp_drive = ~cmp_drive;
            if (draw(1000) < 10)
                regdis = ~regdis;
        end
        en = 1'b1;
    endtask

    // watchdog in simulated time, for a controller that never raises CLKG
    initial begin
        #2ms;
        report_failure("the bench did not reach its end");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        // reset held while the inputs move
        repeat (6) begin
            after_edge(7.0);
            cmp_drive = ~cmp_drive;
            regdis = ~regdis;
        end
        regdis = 1'b0;
        cmp_drive = 1'b0;

        // release and pump
        after_edge(10.0);
        en = 1'b1;
        repeat (20) @(clk);

        // stop while CLKG is high, then while it is low
        @(posedge clkg);
        #10 cmp_drive = 1'b1;
        repeat (6) @(clk);
        #10 cmp_drive = 1'b0;
        repeat (5) @(clk);
        @(negedge clkg);
        #10 cmp_drive = 1'b1;
        repeat (6) @(clk);
        #10 cmp_drive = 1'b0;
        repeat (6) @(clk);

        // a pulse between edges is never sampled, one that spans an edge skips one half-period
        after_edge(10.0);
        cmp_drive = 1'b1;
        #20 cmp_drive = 1'b0;
        after_edge(40.0);
        cmp_drive = 1'b1;
        #20 cmp_drive = 1'b0;
        repeat (6) @(clk);

        // REGDIS high overrides CMP, and skipping resumes when it falls
        after_edge(5.0);
        regdis = 1'b1;
        cmp_drive = 1'b1;
        repeat (20) @(clk);
        #5 regdis = 1'b0;
        repeat (6) @(clk);
        #5 cmp_drive = 1'b0;
        repeat (6) @(clk);

        // EN low in a high phase, and EN low for less than a half-period
        @(posedge clkg);
        #20 en = 1'b0;
        repeat (4) @(clk);
        #15 en = 1'b1;
        repeat (10) @(clk);
        after_edge(15.0);
        en = 1'b0;
        #20 en = 1'b1;
        repeat (10) @(clk);

        // seeded random CMP, REGDIS and EN
        random_run(32'd1);
        random_run(32'd20260);
        random_run(32'd777001);
        regdis = 1'b0;
        cmp_drive = 1'b0;
        repeat (10) @(clk);

        // regulation on the model at 1.8 V and 10 uA
        after_edge(10.0);
        closed_loop = 1'b1;
        regulating = 1'b1;
        repeat (800) @(clk);
        regulating = 1'b0;
        if (regulated_skips == 0)
            report_failure("regulation on the model never skipped");

        // low supply with a load that holds the rail below the trip point: never skip
        after_edge(10.0);
        en = 1'b0;
        vin = 1.62;
        iload = 300e-6;
        repeat (20) @(clk);
        after_edge(10.0);
        en = 1'b1;
        repeat (600) @(clk);
        after_edge(10.0);
        if (cmp !== 1'b0)
            report_failure("low-supply run: CMP still high after settling");
        low_supply = 1'b1;
        repeat (LOW_SUPPLY_HALF_PERIODS) @(clk);
        #10 low_supply = 1'b0;
        if (low_supply_clkg_edges != LOW_SUPPLY_HALF_PERIODS)
            report_failure($sformatf("low-supply run: %0d CLKG edges in %0d half-periods",
                                     low_supply_clkg_edges, LOW_SUPPLY_HALF_PERIODS));
        if (vout * 0.4 >= vref)
            report_failure($sformatf("low-supply run: the rail at %0.3f V is not below the trip point", vout));

        // every kind of check must have been reached
        if (pumped_edges == 0 || held_edges == 0 || regdis_edges == 0 || resets < 4)
            report_failure("a check was never reached");

        $display("edges: %0d pumped, %0d held, %0d with REGDIS high; %0d resets; low-supply rail %0.3f V",
                 pumped_edges, held_edges, regdis_edges, resets, vout);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
