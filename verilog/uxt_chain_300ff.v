// Model of uxt_chain_300ff, written by structures/chain.tcl from the chain's description.
module uxt_chain_300ff (A, X);
    input A;
    output X;

    assign X = A;
endmodule
