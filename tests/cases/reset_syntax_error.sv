// Logic top that does not compile, for the reset bench's own test.
module metra_logic (
  input  logic ck1g6
  output logic ready
);
endmodule
