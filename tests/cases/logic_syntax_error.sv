// Deliberately broken source for the logic bench's compile-failure test.
module metra_logic (
  input logic ck1g6
  output logic ready
);
endmodule
