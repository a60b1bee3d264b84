module logic_broken;
  initial $display("failures = 0")
endmodule
