`timescale 1ns/1ps

module linearity_tb;

  localparam real PERIOD     = 200.0;
  localparam real VCMI       = 0.9;
  localparam int  CODES      = 1024;
  localparam int  ITERATIONS = 25;
  localparam int  MAX_LAG    = 4;

  // the search spans well beyond the 1.5 V full scale, so that a gross weight error
  // still leaves every reachable transition inside it
  localparam real SPAN = 2.4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        vinp = VCMI;
  real        vinn = VCMI;
  logic [9:0] data;
  logic       valid;
  logic [3:0] code;
  logic       cal_done;

  real lower [1:CODES-1];
  real upper [1:CODES-1];
  int  lag;

  ottsar_model dut (
    .clk,
    .rst_n,
    .vinp,
    .vinn,
    .data,
    .valid,
    .code,
    .cal_done
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic apply(input real vdiff);
    vinp = VCMI + vdiff / 2;
    vinn = VCMI - vdiff / 2;
  endtask

  // the input applied before a rising edge is sampled on it, and data is read 1 ns after it
  task automatic next_edge(output int result, output bit result_valid);
    @(posedge clk);
    #1;
    result = data;
    result_valid = valid;
  endtask

  initial begin : run
    int  result;
    bit  result_valid;
    int  high_at;
    int  pending_code [$];
    real pending_value [$];
    int  transition;
    real middle;

    // reset and delay search
    apply(-SPAN);
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    for (int period = 0; period < 20 && !cal_done; period++)
      @(posedge clk);
    if (!cal_done)
      $fatal(1, "linearity_tb: the delay search did not end within 20 periods");
    $display("# delay code %0d", code);

    // lag from a sample to its result, from one full-scale sample among negative ones
    repeat (MAX_LAG) next_edge(result, result_valid);
    apply(SPAN);
    next_edge(result, result_valid);
    apply(-SPAN);
    high_at = -1;
    for (int offset = 1; offset <= MAX_LAG + 1; offset++) begin
      next_edge(result, result_valid);
      if (result_valid && result == CODES - 1) begin
        if (high_at >= 0)
          $fatal(1, "linearity_tb: full scale read twice");
        high_at = offset;
      end else if (!result_valid || result != 0)
        $fatal(1, "linearity_tb: read %0d (valid %0d) for a negative full-scale input",
               result, result_valid);
    end
    if (high_at < 0)
      $fatal(1, "linearity_tb: no full-scale code within %0d periods", MAX_LAG + 1);
    lag = high_at;
    $display("# lag %0d", lag);

    // bisection of every transition, one probe a period
    // The transfer of a SAR without noise is monotonic, so code >= c above T(c) only. A result
    // arrives lag periods after its probe, and the probes of the next transitions fill the wait.
    for (int c = 1; c < CODES; c++) begin
      lower[c] = -SPAN;
      upper[c] = SPAN;
    end
    for (int iteration = 0; iteration < ITERATIONS; iteration++)
      for (int c = 1; c <= CODES - 1 + lag; c++) begin
        if (c < CODES) begin
          middle = (lower[c] + upper[c]) / 2;
          apply(middle);
          pending_code.push_back(c);
          pending_value.push_back(middle);
        end
        next_edge(result, result_valid);
        if (c > lag) begin
          transition = pending_code.pop_front();
          middle = pending_value.pop_front();
          if (!result_valid)
            $fatal(1, "linearity_tb: no valid result for a probe at %g V", middle);
          if (result >= transition)
            upper[transition] = middle;
          else
            lower[transition] = middle;
        end
      end

    for (int c = 1; c < CODES; c++)
      $display("transition %0d %.12e", c, (lower[c] + upper[c]) / 2);
    $finish;
  end

endmodule
