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
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end
    $fclose(file);
    $finish;
  end

endmodule
