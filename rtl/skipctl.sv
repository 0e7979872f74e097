`timescale 1ns / 1ps

module skipctl (
    input  logic CLK,
    input  logic EN,
    input  logic REGDIS,
    input  logic CMP,
    output logic CLKG,
    output logic SKIP
);

    logic go;
    logic enable, reset_pos_b, reset_neg_b;
    logic qp, qn, sp, sn;

    // run request
    assign go = REGDIS | ~CMP;

    // reset release
    // EN is synchronised so that the posedge registers leave reset just after a falling CLK edge
    // and the negedge registers just after a rising one, away from every active edge.
    /* verilator lint_off SYNCASYNCNET */
    always_ff @(posedge CLK or negedge EN)
        if (!EN) enable <= 1'b0;
        else     enable <= 1'b1;

    always_ff @(negedge CLK or negedge EN)
        if (!EN) reset_pos_b <= 1'b0;
        else     reset_pos_b <= enable;

    always_ff @(posedge CLK or negedge EN)
        if (!EN) reset_neg_b <= 1'b0;
        else     reset_neg_b <= reset_pos_b;

    /* verilator lint_on SYNCASYNCNET */

    // clock toggle pair
    always_ff @(posedge CLK or negedge reset_pos_b)
        if (!reset_pos_b) qp <= 1'b0;
        else              qp <= qp ^ go;

    always_ff @(negedge CLK or negedge reset_neg_b)
        if (!reset_neg_b) qn <= 1'b0;
        else              qn <= qn ^ go;

    // skip state pair
    always_ff @(posedge CLK or negedge reset_pos_b)
        if (!reset_pos_b) sp <= 1'b0;
        else              sp <= ~(go ^ sn);

    always_ff @(negedge CLK or negedge reset_neg_b)
        if (!reset_neg_b) sn <= 1'b0;
        else              sn <= ~(go ^ sp);

    // outputs
    // both are gated by EN itself because the two registers of a pair do not clear at the same
    // instant, and their XOR would otherwise pulse when EN falls
    assign CLKG = (qp ^ qn) & EN;
    assign SKIP = (sp ^ sn) & EN;

endmodule
