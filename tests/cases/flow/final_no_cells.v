module metra_logic (ck1g6,
    rst_n,
    ready,
    d);
 input ck1g6;
 input rst_n;
 output ready;
 input [1:0] d;

 wire net1;
 wire net2;
 wire _001_;
endmodule
