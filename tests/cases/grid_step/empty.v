module empty (a);
  input a;
endmodule
