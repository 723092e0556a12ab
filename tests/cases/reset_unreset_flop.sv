// Logic top whose ready flop has no reset, for the reset bench's own test.
module metra_logic (
  input  logic        ck1g6,
  input  logic        rst_n,
  input  logic [15:0] d,
  input  logic [3:0]  m,
  input  logic        det,
  input  logic [7:0]  reg_addr,
  input  logic        reg_write,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  output logic        clk_word,
  output logic [31:0] word,
  output logic [5:0]  t0, t1, t2, t3, mtrim,
  output logic [7:0]  thr,
  output logic [1:0]  mph,
  output logic [6:0]  mdly,
  output logic        medge,
  output logic [3:0]  agc,
  output logic [1:0]  dsel,
  output logic        cal,
  output logic        ready,
  output logic        fail,
  output logic [3:0]  fail_code
);

  assign reg_rdata = {24'b0, reg_addr};
  assign clk_word = 1'b0;
  assign word = {d, d};
  assign {t0, t1, t2, t3, mtrim} = '0;
  assign thr = 8'd128;
  assign {mph, mdly, medge, agc, dsel, cal, fail, fail_code} = '0;

  always_ff @(posedge ck1g6)
    ready <= ready | (rst_n & det & m[0]);

endmodule
