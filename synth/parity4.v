// Four-input parity, written so that generic synthesis gives three XNOR gates:
// y = xnor(xnor(a, b), xnor(c, d)).
module parity4 (
  input  a,
  input  b,
  input  c,
  input  d,
  output y
);
  wire ab = ~(a ^ b);
  wire cd = ~(c ^ d);
  assign y = ~(ab ^ cd);
endmodule
