// Model of uxt_chain_100ff_alternate, written by structures/chain.tcl from the chain's description.
module uxt_chain_100ff_alternate (A, X);
    input A;
    output X;

    assign X = A;
endmodule
