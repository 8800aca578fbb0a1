module toggle(CLK, Q);
  input CLK;
  wire CLK;
  output Q;
  wire Q;
  sg13g2_inv_1 _0_ (
    .A(CLK),
    .Y(Q
  );
