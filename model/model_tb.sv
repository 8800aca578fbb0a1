`timescale 1ns/1ps

module model_tb;

  localparam real PERIOD = 1000.0 / 2.4;
  localparam real COMMON_MODE = 0.5;

  real         VINP = COMMON_MODE, VINN = COMMON_MODE;
  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic [15:0] TRIM_P = 16'h8888, TRIM_N = 16'h8888;
  wire  [9:0]  DOUT;
  wire         VALID;

  comet_sar_model dut (
    .VINP(VINP), .VINN(VINN), .CLK(CLK), .RST_N(RST_N), .TRIM_P(TRIM_P), .TRIM_N(TRIM_N),
    .DOUT(DOUT), .VALID(VALID)
  );

  always #(PERIOD / 2.0) CLK = ~CLK;

  // one conversion: the input is applied as tracking starts
  task automatic convert(input real v, output int code);
    @(negedge VALID);
    VINP = COMMON_MODE + v / 2.0;
    VINN = COMMON_MODE - v / 2.0;
    @(posedge VALID);
    #1;
    code = DOUT;
  endtask

  // input at the edge into code c, by bisection
  task automatic edge_level(input int c, output real level);
    real low, high, middle;
    int code;
    low = -1.05;
    high = 1.05;
    repeat (22) begin
      middle = 0.5 * (low + high);
      convert(middle, code);
      if (code >= c) high = middle;
      else low = middle;
    end
    level = 0.5 * (low + high);
  endtask

  // width of the code at the carry where capacitor i of one half meets the
  // lower capacitors of the other half: code 1024 - 2^(i+1) for the P half
  // (512 for C8) and code 2^(i+1) - 1 for the N half (511 for C8)
  task automatic carry_width(input bit side_n, input int i, output real width);
    real upper, lower;
    int code;
    code = side_n ? (1 << (i + 1)) - 1 : 1024 - (1 << (i + 1));
    edge_level(code + 1, upper);
    edge_level(code, lower);
    width = upper - lower;
  endtask

  task automatic set_code(input bit side_n, input int i, input int code);
    if (side_n) TRIM_N[4 * (i - 5) +: 4] = code[3:0];
    else TRIM_P[4 * (i - 5) +: 4] = code[3:0];
  endtask

  // Each trimmed capacitor in turn from C5 up, so that the lower capacitors
  // of the other half are already trimmed when a carry is set to one average
  // code width. The width grows with the capacitor's code.
  task automatic search(input int file);
    real first, last, lsb, low_width, high_width;
    int low, high, middle;
    edge_level(1, first);
    edge_level(1023, last);
    lsb = (last - first) / 1022.0;
    $fdisplay(file, "lsb_v %.9e", lsb);
    for (int i = 5; i <= 8; i++) begin
      for (int side = 0; side < 2; side++) begin
        low = 0;
        high = 15;
        while (high - low > 1) begin
          middle = (low + high) / 2;
          set_code(side, i, middle);
          carry_width(side, i, low_width);
          if (low_width < lsb) low = middle;
          else high = middle;
        end
        set_code(side, i, low);
        carry_width(side, i, low_width);
        set_code(side, i, high);
        carry_width(side, i, high_width);
        if (lsb - low_width < high_width - lsb) set_code(side, i, low);
        $fdisplay(file, "C%0d%s codes %0d %0d carry dnl %.4f %.4f lsb", i, side ? "N" : "P", low, high,
                  low_width / lsb - 1.0, high_width / lsb - 1.0);
      end
    end
    $fdisplay(file, "trim_p %h", TRIM_P);
    $fdisplay(file, "trim_n %h", TRIM_N);
  endtask

  initial begin
    string mode, out, in;
    int file, source, code, count, repeats, cycles, status;
    real start, step, amplitude, v;

    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out");
    void'($value$plusargs("trim_p=%h", TRIM_P));
    void'($value$plusargs("trim_n=%h", TRIM_N));
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "cannot write %s", out);

    // reset, then one conversion to reach the frame
    #(PERIOD);
    RST_N = 1'b1;
    @(posedge VALID);

    if (mode == "ramp") begin
      if (!$value$plusargs("start=%g", start) || !$value$plusargs("step=%g", step)
          || !$value$plusargs("count=%d", count) || !$value$plusargs("repeats=%d", repeats))
        $fatal(1, "ramp needs +start +step +count +repeats");
      for (int index = 0; index < count; index++) begin
        v = start + index * step;
        $fwrite(file, "%.9f", v);
        repeat (repeats) begin
          convert(v, code);
          $fwrite(file, " %0d", code);
        end
        $fwrite(file, "\n");
      end
    end else if (mode == "inputs") begin
      if (!$value$plusargs("in=%s", in)) $fatal(1, "inputs needs +in");
      source = $fopen(in, "r");
      if (source == 0) $fatal(1, "cannot read %s", in);
      while ($fscanf(source, "%g", v) == 1) begin
        convert(v, code);
        $fdisplay(file, "%.9f %0d", v, code);
      end
      $fclose(source);
    end else if (mode == "sine") begin
      if (!$value$plusargs("count=%d", count) || !$value$plusargs("cycles=%d", cycles)
          || !$value$plusargs("amplitude=%g", amplitude))
        $fatal(1, "sine needs +count +cycles +amplitude");
      for (int index = 0; index < count; index++) begin
        v = amplitude * $sin(2.0 * 3.14159265358979 * cycles * index / count);
        convert(v, code);
        $fdisplay(file, "%0d", code);
      end
    end else if (mode == "search") begin
      search(file);
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end
    $fclose(file);
    $finish;
  end

endmodule
