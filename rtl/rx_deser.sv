// Deserialiser from 16 bits at 1.6 GHz to 32 at 800 MHz, with the monitor word beside the data.
module rx_deser (
  input  logic        ck1g6,
  input  logic        rst_fast_n,   // synchronised to ck1g6
  input  logic [15:0] d,
  input  logic [3:0]  m,
  output logic        clk_word,
  input  logic        rst_word_n,   // synchronised to clk_word
  output logic [31:0] word,
  output logic [7:0]  mword
);

  // 1.6 GHz SIDE
  // The pair register loads when clk_word falls, so it is stable for a whole ck1g6 period on
  // either side of the next rising edge of clk_word.
  logic        half;
  logic [15:0] first_data;
  logic [3:0]  first_monitor;
  logic [31:0] pair_data;
  logic [7:0]  pair_monitor;

  always_ff @(posedge ck1g6 or negedge rst_fast_n)
    if (!rst_fast_n)
      half <= 1'b0;
    else
      half <= !half;

  // The pair has no reset. The word registers are reset and load it only after the divider runs.
  // The first half is taken on every edge, and the pair uses it only from the edge after it.
  always_ff @(posedge ck1g6) begin
    first_data    <= d;
    first_monitor <= m;
    if (half) begin
      pair_data    <= {d, first_data};
      pair_monitor <= {m, first_monitor};
    end
  end

  assign clk_word = half;

  // 800 MHz SIDE
  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      word  <= '0;
      mword <= '0;
    end else begin
      word  <= pair_data;
      mword <= pair_monitor;
    end

endmodule
