// Made-up chain: xg with B tied high, then a buffer whose delay follows its input slew
module chain (in, out);
  input in;
  output out;
  wire mid;
  xg stage1 (.A(in), .B(1'b1), .Y(mid));
  bf stage2 (.A(mid), .X(out));
endmodule
