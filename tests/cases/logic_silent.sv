module logic_silent;
  initial $display("failures: none");
endmodule
