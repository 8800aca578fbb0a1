`timescale 1ns/1ps

module sar_ctrl_tb;

  localparam real PERIOD = 1000.0 / 2.4;
  localparam real HALF = PERIOD / 2.0;
  localparam real LSB = 2.0 / 1024.0;
  localparam real TOLERANCE = 0.01;
  localparam int RANDOM_INPUTS = 200;
  localparam int SEED = 1021;
  localparam int MAX_INPUTS = 400;

  logic CLK = 1'b0;
  logic RST_N;
  logic CMP_P, CMP_N;
  wire TRACK, TRACK_B, CMP_CLK, VALID;
  wire [8:0] SWP, SWN;
  wire [9:0] DOUT;
  real vinp = 0.5, vinn = 0.5;

  sar_ctrl dut (
    .CLK(CLK), .RST_N(RST_N), .CMP_P(CMP_P), .CMP_N(CMP_N),
    .TRACK(TRACK), .TRACK_B(TRACK_B), .CMP_CLK(CMP_CLK),
    .SWP(SWP), .SWN(SWN), .DOUT(DOUT), .VALID(VALID)
  );

  comet_sar_front front (
    .vinp(vinp), .vinn(vinn), .track(TRACK), .track_b(TRACK_B), .cmp_clk(CMP_CLK),
    .swp(SWP), .swn(SWN), .trim_p(16'h8888), .trim_n(16'h8888),
    .cmp_p(CMP_P), .cmp_n(CMP_N)
  );

  string view = "rtl";
  int failures = 0;
  int unknown_outputs = 0;

  function automatic bit near(input real value, input real target);
    return value > target - TOLERANCE && value < target + TOLERANCE;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("%s %0.3f ns: %s", view, $realtime, what);
  endtask

  // inputs

  real inputs [MAX_INPUTS];
  string labels [MAX_INPUTS];
  int input_count = 0;
  int next_input = 0;
  real vin = 0.0;

  task automatic add(input real v, input string label);
    inputs[input_count] = v;
    labels[input_count] = label;
    input_count++;
  endtask

  task automatic apply(input real v);
    vin = v;
    vinp = 0.5 + v / 2.0;
    vinn = 0.5 - v / 2.0;
  endtask

  // the comparator decides top_p > top_n, so an input on a threshold gives the lower code
  function automatic int ideal_code(input real v);
    real x;
    int code;
    x = 512.0 + v * 512.0;
    if (x <= 0.0) return 0;
    code = $rtoi(x);
    if ($itor(code) == x) code = code - 1;
    return code > 1023 ? 1023 : code;
  endfunction

  task automatic build_inputs;
    int seed = SEED;
    int carry;
    add(0.0, "zero");
    add(0.5 * LSB, "zero");
    add(-0.5 * LSB, "zero");
    add(-1.2, "end");
    add(-1.0, "end");
    add(-1.0 + 0.5 * LSB, "end");
    add(-1.0 + 1.5 * LSB, "end");
    add(1.0 - 1.5 * LSB, "end");
    add(1.0 - 0.5 * LSB, "end");
    add(1.0, "end");
    add(1.2, "end");
    for (carry = 32; carry < 1024; carry += 32) begin
      add((carry - 512 - 0.5) * LSB, "carry");
      add((carry - 512 + 0.5) * LSB, "carry");
      add((carry - 512 - 0.05) * LSB, "carry");
      add((carry - 512 + 0.05) * LSB, "carry");
    end
    repeat (RANDOM_INPUTS) add(-1.0 + 2.0 * ($unsigned($random(seed)) / 4294967296.0), "random");
  endtask

  // the frame as the bench expects it

  int state = 0;
  int periods = 0;
  int pulses = 0;
  int frame_pulses = 0;
  int conversions = 0;
  bit reset_seen = 0;
  bit converting = 0;
  bit entering_valid = 0;
  realtime rise_time = -1.0, fall_time = -1.0;
  real sampled;
  logic [9:0] decisions = '0;
  logic [9:0] expected_dout = '0;

  // runs at each falling edge just before CLK falls, so monitors of the same
  // time step see the new state
  task automatic frame_step;
    int code;
    if (RST_N !== 1'b1) begin
      state = 0;
      pulses = 0;
      entering_valid = 0;
      return;
    end
    if (pulses != ((state >= 1 && state <= 10) ? 1 : 0))
      fail($sformatf("%0d CMP_CLK pulses in state %0d", pulses, state));
    pulses = 0;
    if (state == 0) begin
      sampled = vin;
      converting = 1;
      frame_pulses = 0;
    end
    if (state >= 1 && state <= 10) decisions[10 - state] = CMP_P & ~CMP_N;
    state = state == 11 ? 0 : state + 1;
    entering_valid = state == 11;
    if (entering_valid && converting) begin
      code = ideal_code(sampled);
      if (decisions !== code)
        fail($sformatf("code %0d for %s input %0.6f V, ideal %0d", decisions, labels[next_input], sampled, code));
      if (frame_pulses != 10) fail($sformatf("%0d CMP_CLK pulses in one conversion", frame_pulses));
      expected_dout = decisions;
      converting = 0;
      conversions++;
      next_input++;
      if (next_input < input_count) apply(inputs[next_input]);
    end
  endtask

  initial begin
    forever begin
      #(HALF);
      rise_time = $realtime;
      CLK = 1'b1;
      #(HALF);
      fall_time = $realtime;
      frame_step();
      CLK = 1'b0;
      periods++;
    end
  end

  task automatic reset_pulse(input real length);
    reset_seen = 1;
    state = 0;
    converting = 0;
    pulses = 0;
    expected_dout = '0;
    RST_N = 1'b0;
    #(length);
    RST_N = 1'b1;
  endtask

  // checks between edges

  task automatic check_point;
    logic [31:0] outputs;
    logic [8:0] mask;
    int unknown = 0;
    int bit_index;
    if (!reset_seen) return;

    outputs = {TRACK, TRACK_B, CMP_CLK, VALID, SWP, SWN, DOUT};
    for (int i = 0; i < 32; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    if (unknown > 0) begin
      unknown_outputs += unknown;
      $display("%s %0.3f ns: %0d output bits unknown", view, $realtime, unknown);
    end

    if (TRACK !== (state == 0)) fail($sformatf("TRACK %b in state %0d", TRACK, state));
    if (TRACK_B !== ~TRACK) fail($sformatf("TRACK_B %b with TRACK %b", TRACK_B, TRACK));
    if (VALID !== (state == 11)) fail($sformatf("VALID %b in state %0d", VALID, state));
    if (CMP_CLK !== (CLK && state >= 1 && state <= 10))
      fail($sformatf("CMP_CLK %b with CLK %b in state %0d", CMP_CLK, CLK, state));
    if (DOUT !== expected_dout) fail($sformatf("DOUT %b, expected %b", DOUT, expected_dout));

    // pair i is decided at the end of state 9 - i
    mask = '0;
    for (int i = 0; i < 9; i++) if (state >= 10 - i && state <= 10) mask[i] = 1'b1;
    if ((SWP | SWN) !== mask)
      fail($sformatf("switches SWP %b SWN %b in state %0d", SWP, SWN, state));
    for (int i = 0; i < 9; i++)
      if (mask[i] && (SWP[i] !== decisions[i + 1] || SWN[i] !== ~decisions[i + 1]))
        fail($sformatf("pair %0d is SWP %b SWN %b after decision %b", i, SWP[i], SWN[i], decisions[i + 1]));
  endtask

  always @(posedge CLK) #(HALF / 2.0) check_point();
  always @(negedge CLK) #(HALF / 2.0) check_point();

  // monitors of every change

  realtime track_rise = 0.0, track_fall = 0.0;
  bit track_rise_clean = 0, track_fall_clean = 0;

  always @(TRACK) if (reset_seen) begin
    if (TRACK === 1'b1) begin
      track_rise = $realtime;
      track_rise_clean = RST_N === 1'b1;
    end else if (TRACK === 1'b0) begin
      if (track_rise_clean && !near($realtime - track_rise, PERIOD))
        fail($sformatf("TRACK high for %0.3f ns", $realtime - track_rise));
      if (track_fall_clean && track_rise_clean && !near($realtime - track_fall, 12 * PERIOD))
        fail($sformatf("TRACK falls %0.3f ns after the last fall", $realtime - track_fall));
      track_fall = $realtime;
      track_fall_clean = RST_N === 1'b1;
    end
  end

  always @(negedge RST_N) track_fall_clean = 0;

  realtime pulse_start = 0.0;

  always @(CMP_CLK) if (reset_seen) begin
    if (CMP_CLK === 1'b1) begin
      pulses++;
      frame_pulses++;
      pulse_start = $realtime;
      if (CLK !== 1'b1 || $realtime != rise_time) fail("CMP_CLK rises away from the rising edge of CLK");
    end else if (CMP_CLK === 1'b0) begin
      if (RST_N === 1'b1 && (CLK !== 1'b0 || $realtime != fall_time))
        fail($sformatf("CMP_CLK pulse of %0.3f ns", $realtime - pulse_start));
    end else begin
      fail("CMP_CLK unknown");
    end
  end

  always @(DOUT) if (reset_seen && RST_N !== 1'b0 && !($realtime == fall_time && entering_valid))
    fail($sformatf("DOUT changes to %b in state %0d", DOUT, state));

  logic [8:0] last_swp = '0, last_swn = '0;

  always @(SWP or SWN) if (reset_seen) begin
    if (|(SWP & SWN) === 1'b1) fail($sformatf("SWP %b and SWN %b high together", SWP, SWN));
    if (|((last_swp & ~SWP) | (last_swn & ~SWN)) && RST_N !== 1'b0 && !($realtime == fall_time && entering_valid))
      fail($sformatf("switches cleared to SWP %b SWN %b in state %0d", SWP, SWN, state));
    if (|((SWP & ~last_swp) | (SWN & ~last_swn)) && !($realtime == fall_time && state >= 2 && state <= 10))
      fail($sformatf("switches set to SWP %b SWN %b in state %0d", SWP, SWN, state));
    last_swp = SWP;
    last_swn = SWN;
  end

  // sequence

  initial begin
    void'($value$plusargs("view=%s", view));
    build_inputs();
    apply(inputs[0]);

    // power-up with every register unknown
    #1;
    reset_pulse(2.2 * PERIOD);

    wait (conversions == 40);
    wait (state == 5);
    #(HALF / 2.0 + 10.0);
    reset_pulse(2.6 * PERIOD);

    wait (conversions == 100);
    wait (state == 11);
    #(HALF / 2.0 + 10.0);
    reset_pulse(1.3 * PERIOD);
  end

  initial begin
    wait (next_input >= input_count || periods > 12 * (input_count + 10));
    if (conversions != input_count)
      fail($sformatf("%0d of %0d conversions after %0d periods", conversions, input_count, periods));
    repeat (2) @(negedge CLK);
    #(HALF);
    $display("summary %s failures %0d unknown_outputs %0d conversions %0d", view, failures, unknown_outputs,
             conversions);
    $finish;
  end

endmodule
