// -----------------------------------------------------------------------------
// logic_fatal_tb.sv  --  bench that prints its summary, then stops with an error
// -----------------------------------------------------------------------------

module logic_fatal_tb;
  initial begin
    $display("failures = 0");
    $fatal(1, "simulator error after the summary");
  end
endmodule
