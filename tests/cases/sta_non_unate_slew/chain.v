// Made-up chain: rf, then nx with B tied high, so that nx follows A
module chain (in, out);
  input in;
  output out;
  wire mid;
  rf stage1 (.A(in), .X(mid));
  nx stage2 (.A(mid), .B(1'b1), .Y(out));
endmodule
