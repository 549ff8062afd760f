// Model of uxt_chain_100ff, written by structures/chain.tcl from the chain's description.
module uxt_chain_100ff (A, Y);
    input A;
    output Y;

    assign Y = ~A;
endmodule
