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

 TAPCELL_ASAP7_75t_L TAP_0 ();
 TAPCELL_ASAP7_75t_L TAP_1 ();
 FILLERxp5_ASAP7_75t_L FILLER_0_0 ();
 DECAPx2_ASAP7_75t_L FILLER_0_1 ();
 AND2x2_ASAP7_75t_L _101_ (.A(d[0]),
    .B(d[1]),
    .Y(_001_));
 AND2x2_ASAP7_75t_L _102_ (.A(_001_),
    .B(d[1]),
    .Y(ready));
 DFFASRHQNx1_ASAP7_75t_L \deser.half$_DFF_PN0_  (.CLK(ck1g6),
    .D(_001_),
    .QN(ready),
    .RESETN(rst_n),
    .SETN(net1));
 DFFASRHQNx1_ASAP7_75t_L \deser.word[3]$_DFF_PN0_  (.CLK(ck1g6),
    .D(_001_),
    .QN(ready),
    .RESETN(rst_n),
    .SETN(net2));
 TIEHIx1_ASAP7_75t_L \deser.half$_DFF_PN0__1  (.H(net1));
 TIEHIx1_ASAP7_75t_L \deser.word[3]$_DFF_PN0__2  (.H(net2));
 TIELOx1_ASAP7_75t_L _12808__1 (.L(net));
endmodule
