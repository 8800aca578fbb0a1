module sar_ctrl (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CMP_P,
  input  logic       CMP_N,
  output logic       TRACK,
  output logic       TRACK_B,
  output logic       CMP_CLK,
  output logic [8:0] SWP,
  output logic [8:0] SWN,
  output logic [9:0] DOUT,
  output logic       VALID
);

  // The switch registers double as the decision store and the state counter.
  // A pair is set once its bit is decided, so state 10 is the only state with
  // pair 0 set. Only busy and VALID are needed besides, which keeps the count
  // at 30 and every output straight from a register.
  logic       busy;
  logic       decision;
  logic       last;
  logic [8:0] decided;
  logic [8:0] step;

  assign decision = CMP_P & ~CMP_N;
  assign decided  = SWP | SWN;
  assign last     = decided[0];
  assign step     = {busy & ~VALID & ~decided[8], decided[8:1] & ~decided[7:0]};

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      busy  <= 1'b0;
      VALID <= 1'b0;
      SWP   <= '0;
      SWN   <= '0;
      DOUT  <= '0;
    end else begin
      busy  <= ~VALID;
      VALID <= last;
      if (last) begin
        SWP  <= '0;
        SWN  <= '0;
        DOUT <= {SWP, decision};
      end else begin
        SWP <= SWP | (step & {9{decision}});
        SWN <= SWN | (step & {9{~decision}});
      end
    end
  end

  assign TRACK   = ~busy;
  assign TRACK_B = busy;

  // busy and VALID change only while CLK is low, so the gate cannot glitch
  assign CMP_CLK = CLK & busy & ~VALID;

endmodule
