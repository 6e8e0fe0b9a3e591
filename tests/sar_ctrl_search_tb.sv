`timescale 1ns/1ps

module sar_ctrl_search_tb;

  localparam real PERIOD = 200.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       ckb = 1'b0;
  logic       dec = 1'b0;
  logic       drive = 1'b0;

  wire [8:0]  up, dn;
  wire        ring_en, track_req, valid, cal_done;
  wire [3:0]  code;
  wire [9:0]  data;

  // outputs as the bridge delivers them
  wire [8:0]  up_d, dn_d;
  wire        ring_en_d, track_req_d, valid_d, cal_done_d;
  wire [3:0]  code_d;
  wire [9:0]  data_d;

  assign #1 up_d        = up;
  assign #1 dn_d        = dn;
  assign #1 ring_en_d   = ring_en;
  assign #1 track_req_d = track_req;
  assign #1 code_d      = code;
  assign #1 data_d      = data;
  assign #1 valid_d     = valid;
  assign #1 cal_done_d  = cal_done;

  sar_ctrl dut (
    .clk(clk), .rst_n(rst_n), .ckb(ckb), .dec(dec),
    .up(up), .dn(dn), .ring_en(ring_en), .track_req(track_req),
    .code(code), .data(data), .valid(valid), .cal_done(cal_done)
  );

  real    bit_time [16];
  real    drive_delay = 3.0;
  real    slow_bit = 0.0;
  bit     runt_mode = 1'b0;
  real    vin = 0.0;
  real    vin_held = 0.0;
  int     failures = 0;
  int     seed = 7;

  always #(PERIOD / 2) clk = !clk;

  // phases
  always @(posedge clk) begin
    vin_held = vin;
    fork
      begin
        #(drive_delay);
        if (!track_req_d)
          drive = 1'b1;
      end
    join_none
  end

  always @(posedge track_req_d) begin
    #1;
    drive = 1'b0;
  end

  // ring
  // A stop in the low phase gives no pulse, a stop in the high phase finishes it.
  real half;

  initial begin
    forever begin
      wait (ring_en_d && drive);
      half = (slow_bit > 0.0 ? slow_bit : bit_time[code_d]) / 2.0;
      #(half);
      if (ring_en_d && drive) begin
        ckb = 1'b1;
        #(half);
        ckb = 1'b0;
      end
    end
  end

  // runt at the stopping edge
  always @(negedge ring_en_d) begin
    if (runt_mode) begin
      if (ckb) begin
        #0.1;
        ckb = 1'b0;
      end else begin
        #($urandom_range(300, 0) / 1000.0);
        ckb = 1'b1;
        #($urandom_range(400, 50) / 1000.0);
        ckb = 1'b0;
      end
    end
  end

  // comparator
  always @(posedge ckb) begin
    real level;
    level = 512.0;
    for (int k = 0; k < 9; k++)
      level += (real'(up_d[k]) - real'(dn_d[k])) * (2.0 ** k);
    #0.5;
    dec = (vin_held > level);
  end

  // unknown outputs
  // The reduction is used because $isunknown of this concatenation of nets reads 1 in Icarus 13.
  function automatic bit outputs_unknown();
    return (^{up, dn, ring_en, track_req, code, data, valid, cal_done}) === 1'bx;
  endfunction

  always @(posedge clk or negedge clk) begin
    #2;
    if (outputs_unknown()) begin
      failures++;
      $display("FAIL unknown output at %0t", $time);
    end
  end

  // valid only for conversions made with the chosen code
  // The warm-up conversion runs at code 0, whose short bit period leaves too little
  // settling, so its result must never be flagged valid.
  int early_valid = 0;

  always @(posedge clk) begin
    #2;
    if (valid_d && !cal_done_d) begin
      early_valid++;
      failures++;
      $display("FAIL valid with cal_done low at %0t", $time);
    end
  end

  // a select that falls with drive high leaves both references on one plate
  logic [17:0] selects_before = '0;

  always @(up_d or dn_d) begin
    if (drive && |(selects_before & ~{up_d, dn_d})) begin
      failures++;
      $display("FAIL up or dn cleared with drive high at %0t", $time);
    end
    selects_before = {up_d, dn_d};
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  function automatic int expected_code();
    int best = 0;
    for (int c = 0; c < 16; c++)
      if (drive_delay + 12.0 * bit_time[c] < PERIOD)
        best = c;
    return best;
  endfunction

  task automatic power_up();
    rst_n = 1'b0;
    slow_bit = 0.0;
    repeat (2) @(negedge clk);
    #1;
    check(!outputs_unknown(), "outputs known in reset");
    check(ring_en == 1'b0 && track_req == 1'b1, "ring stopped in reset");
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // returns the conversions made before cal_done
  task automatic search(output int conversions);
    conversions = 0;
    while (!cal_done_d && conversions < 20) begin
      @(posedge clk);
      conversions++;
      #2;
    end
    conversions--;
  endtask

  task automatic run_search(input string name, input int expect_code);
    int conversions;
    power_up();
    search(conversions);
    check(conversions == 9, $sformatf("%s: %0d conversions to cal_done", name, conversions));
    check(code_d == expect_code, $sformatf("%s: code %0d, expected %0d", name, code_d, expect_code));
    check(early_valid == 0, $sformatf("%s: no valid result during the search", name));
    if (expect_code > 0)
      check(drive_delay + 12.0 * bit_time[code_d] < PERIOD, $sformatf("%s: twelve cycles fit", name));
    $display("case %s: code %0d (expected %0d), %0d conversions", name, code_d, expect_code, conversions);
  endtask

  // conversions after the search
  task automatic convert(input string name, input int count);
    int correct = 0;
    real sample;
    for (int n = 0; n < count; n++) begin
      @(negedge clk);
      sample = real'($urandom_range(1023, 0)) + 0.5;
      vin = sample;
      @(posedge clk);
      @(posedge clk);
      #2;
      if (valid_d && data_d == $rtoi(sample))
        correct++;
    end
    check(correct == count, $sformatf("%s: %0d of %0d conversions right", name, correct, count));
  endtask

  // one sample abandoned, then the next
  task automatic abandon(input string name);
    @(negedge clk);
    slow_bit = 25.0;
    vin = 300.5;
    @(posedge clk);
    @(posedge clk);
    #2;
    slow_bit = 0.0;
    check(valid_d == 1'b0, $sformatf("%s: abandoned sample flagged", name));
    check(track_req_d == 1'b1 && ring_en_d == 1'b0, $sformatf("%s: tracking period", name));
    @(negedge clk);
    check(track_req_d == 1'b1 && ckb == 1'b0, $sformatf("%s: no ring while tracking", name));
    vin = 700.5;
    @(posedge clk);
    #2;
    check(valid_d == 1'b0, $sformatf("%s: no result after tracking", name));
    @(posedge clk);
    #2;
    check(valid_d == 1'b1 && data_d == 700,
          $sformatf("%s: next conversion %0d valid %0b, expected 700", name, data_d, valid_d));
    $display("case %s: abandoned sample valid 0, next conversion %0d valid %0b", name, data_d, valid_d);
  endtask

  initial begin
    void'($urandom(seed));

    // (d) reset, inputs idle
    #0.1;
    rst_n = 1'b0;
    #1;
    check(!outputs_unknown(), "outputs known at time zero");

    // (a) two tables
    for (int c = 0; c < 16; c++)
      bit_time[c] = 13.0 + 0.8 * c;
    run_search("a1", expected_code());
    convert("a1", 6);

    for (int c = 0; c < 16; c++)
      bit_time[c] = 10.0 + 1.0 * c;
    run_search("a2", expected_code());
    convert("a2", 6);

    for (int c = 0; c < 16; c++)
      bit_time[c] = 9.0 + 0.4 * c;
    run_search("a3 all fit", 15);

    for (int c = 0; c < 16; c++)
      bit_time[c] = 16.6 + 0.5 * c;
    run_search("a4 none fit", 0);

    // (b) runt at the stopping edge, ring stopped at random phases
    runt_mode = 1'b1;
    for (int n = 0; n < 8; n++) begin
      real step;
      step = 0.6 + $urandom_range(800, 0) / 1000.0;
      drive_delay = 2.0 + $urandom_range(2000, 0) / 1000.0;
      for (int c = 0; c < 16; c++)
        bit_time[c] = 9.5 + step * c;
      run_search($sformatf("b%0d runt", n), expected_code());
    end
    convert("b runt", 4);
    runt_mode = 1'b0;
    drive_delay = 3.0;

    // (c) a pulse across the clk edge must not pass
    for (int c = 0; c < 16; c++)
      bit_time[c] = 9.0 + 1.0 * c;
    run_search("c late pulse", 7);

    // (e) abandoned conversion
    abandon("e");
    convert("e after", 4);

    if (failures == 0) begin
      $display("PASS sar_ctrl_search_tb");
      $finish;
    end else
      $fatal(1, "FAIL sar_ctrl_search_tb: %0d failures", failures);
  end

  initial begin
    #200000;
    $fatal(1, "FAIL sar_ctrl_search_tb: timeout");
  end

endmodule
