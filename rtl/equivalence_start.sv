// top of the equivalence proof: every register of both sides starts unknown, and EN is low at
// the first step
module equivalence_start (
    input logic CLK,
    input logic EN,
    input logic REGDIS,
    input logic CMP
);

    miter checked (.in_CLK(CLK), .in_EN(EN), .in_REGDIS(REGDIS), .in_CMP(CMP));

    initial assume (!EN);

endmodule
