// -----------------------------------------------------------------------------
// logic_syntax_tb.sv  --  bench that does not compile
// -----------------------------------------------------------------------------

module logic_syntax_tb;
  initial begin
    $display("failures = 0")
    $finish;
  end
endmodule
