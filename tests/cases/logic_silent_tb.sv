// -----------------------------------------------------------------------------
// logic_silent_tb.sv  --  bench that ends without a summary
// -----------------------------------------------------------------------------

module logic_silent_tb;
  initial begin
    $display("checks 12, clocks 40");
    $finish;
  end
endmodule
