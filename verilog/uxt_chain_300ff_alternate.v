// Model of uxt_chain_300ff_alternate, written by structures/chain.tcl from the chain's description.
module uxt_chain_300ff_alternate (A, Y);
    input A;
    output Y;

    assign Y = ~A;
endmodule
