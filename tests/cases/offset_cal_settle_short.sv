// Offset calibration counting decisions one word after a trim change, inside the bench lane's latency.
module settle_short;
  defparam offset_cal_tb.dut.SETTLE_WORDS = 1;
endmodule
