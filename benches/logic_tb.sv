`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD = 200.0;
  localparam real VCMI   = 0.9;
  localparam int  CODES  = 1024;
  localparam int  SHOWN  = 10;

  // With ideal weights one LSB at the input is 2 (vrefp - vrefn) over the H units that take
  // the input. A hierarchical name cannot set a localparam, so this is a const variable.
  const real LSB = 1.5 / model.INPUT_UNITS;

  // an input this close to a transition (in LSB) may give either code
  localparam real GUARD = 0.05;

  // simulation-time bound, about twice what the cases take
  localparam real TIME_LIMIT = 1.5e6;

  logic clk = 1'b0;

  always #(PERIOD / 2) clk = !clk;

  // case bookkeeping
  string case_name;
  int    case_failures;

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
  endtask

  task automatic fail(input string what);
    case_failures++;
    if (case_failures <= SHOWN)
      $display("FAIL %s: %s at %0t", case_name, what, $time);
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition)
      fail(what);
  endtask

  task automatic end_case();
    $display("case %s failures %0d", case_name, case_failures);
  endtask

  // model with the controller inside
  logic       model_rst_n = 1'b1;
  real        vinp = VCMI;
  real        vinn = VCMI;
  logic [9:0] model_data;
  logic       model_valid;
  logic [3:0] model_code;
  logic       model_cal_done;

  ottsar_model model (
    .clk,
    .rst_n(model_rst_n),
    .vinp,
    .vinn,
    .data(model_data),
    .valid(model_valid),
    .code(model_code),
    .cal_done(model_cal_done)
  );

  // controller alone, with the bit clock, phases and comparator of this bench
  logic       rst_n = 1'b1;
  logic       ckb = 1'b0;
  logic       dec = 1'b0;
  logic       drive = 1'b0;
  wire  [8:0] up, dn;
  wire        ring_en, track_req, valid, cal_done;
  wire  [3:0] code;
  wire  [9:0] data;

  sar_ctrl controller (
    .clk,
    .rst_n,
    .ckb,
    .dec,
    .up,
    .dn,
    .ring_en,
    .track_req,
    .code,
    .data,
    .valid,
    .cal_done
  );

  // outputs after the 1 ns bridge delay
  wire [8:0] up_late, dn_late;
  wire       ring_en_late, track_req_late;
  wire [3:0] code_late;

  assign #1 up_late        = up;
  assign #1 dn_late        = dn;
  assign #1 ring_en_late   = ring_en;
  assign #1 track_req_late = track_req;
  assign #1 code_late      = code;

  real bit_time [16];
  real drive_delay = 3.0;
  real slow_bit = 0.0;
  bit  runt_mode = 1'b0;
  real vin = 512.0;
  real vin_held = 512.0;
  int  seed = 11;

  // phases
  always @(posedge clk) begin
    vin_held = vin;
    fork
      begin
        #(drive_delay);
        if (!track_req_late)
          drive = 1'b1;
      end
    join_none
  end

  always @(posedge track_req_late) begin
    #1;
    drive = 1'b0;
  end

  // ring
  // A stop in the low phase gives no pulse, a stop in the high phase finishes it. An unknown
  // code, which the reset test counts, runs the ring at 20 ns because the table would give
  // it no delay and stall simulated time.
  real half;

  initial
    forever begin
      wait (ring_en_late === 1'b1 && drive);
      if ((^code_late) === 1'bx)
        half = 10.0;
      else
        half = (slow_bit > 0.0 ? slow_bit : bit_time[code_late]) / 2.0;
      #(half);
      if (ring_en_late && drive) begin
        ckb = 1'b1;
        #(half);
        ckb = 1'b0;
      end
    end

  // runt at a stopping ring
  always @(negedge ring_en_late)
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

  // comparator, input and level in LSB
  always @(posedge ckb) begin
    real level;
    level = 512.0;
    for (int k = 0; k < 9; k++)
      level += (real'(up_late[k]) - real'(dn_late[k])) * (2.0 ** k);
    #0.5;
    dec = vin_held > level;
  end

  // unknown outputs
  // Each output is reduced on its own, because $isunknown of a concatenation of nets reads 1
  // in Icarus 13.
  int  unknown_outputs = 0;
  bit  controller_reset_seen = 1'b0;
  bit  model_reset_seen = 1'b0;

  function automatic int unknown_count(input logic [8:0] up_now, input logic [8:0] dn_now,
                                       input logic ring_en_now, input logic track_req_now,
                                       input logic [3:0] code_now, input logic [9:0] data_now,
                                       input logic valid_now, input logic cal_done_now);
    return int'((^up_now) === 1'bx) + int'((^dn_now) === 1'bx) + int'((^ring_en_now) === 1'bx)
         + int'((^track_req_now) === 1'bx) + int'((^code_now) === 1'bx)
         + int'((^data_now) === 1'bx) + int'((^valid_now) === 1'bx)
         + int'((^cal_done_now) === 1'bx);
  endfunction

  task automatic sample_outputs(input string where);
    int count;
    if (rst_n === 1'b0)
      controller_reset_seen = 1'b1;
    if (model_rst_n === 1'b0)
      model_reset_seen = 1'b1;

    if (controller_reset_seen) begin
      count = unknown_count(up, dn, ring_en, track_req, code, data, valid, cal_done);
      if (count > 0 && unknown_outputs < SHOWN)
        $display("FAIL unknown: %0d controller outputs at %s, %0t", count, where, $time);
      unknown_outputs += count;
    end
    if (model_reset_seen) begin
      count = unknown_count(model.controller.up, model.controller.dn, model.controller.ring_en,
                            model.controller.track_req, model.controller.code,
                            model.controller.data, model.controller.valid,
                            model.controller.cal_done);
      if (count > 0 && unknown_outputs < SHOWN)
        $display("FAIL unknown: %0d model controller outputs at %s, %0t", count, where, $time);
      unknown_outputs += count;
    end
  endtask

  always @(posedge clk or negedge clk) begin
    #2;
    sample_outputs("clk");
  end

  always @(posedge ckb or negedge ckb) begin
    #0.25;
    sample_outputs("ckb");
  end

  always @(posedge model.ckb or negedge model.ckb) begin
    #0.25;
    sample_outputs("model ckb");
  end

  always @(rst_n or model_rst_n) begin
    #0.5;
    sample_outputs("reset");
  end

  // bit clock edges
  // A ring without delay would stall simulated time, so the edges are bounded by count too.
  localparam int EDGE_LIMIT = 1_000_000;
  int edges = 0;

  always @(ckb or model.ckb) begin
    edges++;
    if (edges > EDGE_LIMIT)
      $fatal(1, "logic_tb: more than %0d bit clock edges", EDGE_LIMIT);
  end

  // valid before cal_done
  int early_valid = 0;

  always @(posedge clk or negedge rst_n or negedge model_rst_n) begin
    #0.5;
    if (valid === 1'b1 && cal_done !== 1'b1) begin
      early_valid++;
      $display("FAIL valid_before_cal_done: controller at %0t", $time);
    end
    if (model_valid === 1'b1 && model_cal_done !== 1'b1) begin
      early_valid++;
      $display("FAIL valid_before_cal_done: model at %0t", $time);
    end
  end

  // ideal quantiser
  function automatic int ideal_code(input real vdiff);
    real position;
    position = vdiff / LSB + 512.0;
    if (position < 0.0)
      return 0;
    if (position >= CODES - 1)
      return CODES - 1;
    return $rtoi($floor(position));
  endfunction

  function automatic bit code_right(input int result, input real vdiff);
    return result == ideal_code(vdiff) || result == ideal_code(vdiff - GUARD * LSB)
        || result == ideal_code(vdiff + GUARD * LSB);
  endfunction

  function automatic real transition(input int c);
    return (c - 512) * LSB;
  endfunction

  task automatic apply(input real vdiff);
    vinp = VCMI + vdiff / 2;
    vinn = VCMI - vdiff / 2;
  endtask

  // model conversions
  // Each level is applied at the falling clk edge before the edge that samples it, and its
  // result is read 1 ns after the next rising edge, while the following level is converted.
  // The levels sit in a module queue because vvp 13 crashes on the size of a queue argument.
  real levels [$];

  task automatic model_convert();
    real previous;
    for (int n = 0; n <= levels.size(); n++) begin
      @(negedge clk);
      if (n < levels.size())
        apply(levels[n]);
      @(posedge clk);
      #1;
      if (n > 0) begin
        previous = levels[n - 1];
        check(model_valid === 1'b1, $sformatf("no valid result for %.6f V", previous));
        check(code_right(model_data, previous),
              $sformatf("code %0d for %.6f V, ideal %0d", model_data, previous,
                        ideal_code(previous)));
      end
    end
  endtask

  // periods from reset release to cal_done
  task automatic model_search(output int conversions, output int first_code);
    conversions = 0;
    first_code = 0;
    while (model_cal_done !== 1'b1 && conversions < 20) begin
      @(posedge clk);
      conversions++;
      #2;
      if (first_code == 0)
        first_code = model_code;
    end
    conversions--;
  endtask

  // controller conversions, input in LSB
  task automatic convert(input int count);
    real sample;
    for (int n = 0; n < count; n++) begin
      @(negedge clk);
      sample = real'($urandom_range(CODES - 1, 0)) + 0.5;
      vin = sample;
      @(posedge clk);
      @(posedge clk);
      #2;
      check(valid === 1'b1 && data === $rtoi(sample),
            $sformatf("conversion of %.1f LSB gave %0d, valid %b", sample, data, valid));
    end
  endtask

  function automatic int fitting_code();
    int best = 0;
    for (int c = 0; c < 16; c++)
      if (drive_delay + 12.0 * bit_time[c] < PERIOD)
        best = c;
    return best;
  endfunction

  task automatic reset_controller();
    rst_n = 1'b0;
    slow_bit = 0.0;
    #0.5;
    check(up === '0 && dn === '0 && ring_en === 1'b0 && track_req === 1'b1 && code === '0
          && data === '0 && valid === 1'b0 && cal_done === 1'b0, "outputs at their reset values");
    repeat (2) @(negedge clk);
    #1;
    rst_n = 1'b1;
  endtask

  task automatic search(input string name, input int expected, input int conversions_after);
    int conversions = 0;
    int first_code = 0;
    reset_controller();
    while (cal_done !== 1'b1 && conversions < 20) begin
      @(posedge clk);
      conversions++;
      #2;
      if (first_code == 0)
        first_code = code;
    end
    conversions--;
    check(first_code == 8, $sformatf("%s: first trial code %0d", name, first_code));
    check(conversions == 9, $sformatf("%s: %0d conversions to cal_done", name, conversions));
    check(code === expected, $sformatf("%s: code %0d, expected %0d", name, code, expected));
    $display("# %s: code %0d, expected %0d, %0d conversions", name, code, expected, conversions);
    convert(conversions_after);
  endtask

  // the fitting limit lies between codes threshold and threshold + 1
  task automatic threshold_table(input int threshold, input real step);
    for (int c = 0; c < 16; c++)
      bit_time[c] = (PERIOD - drive_delay) / 12.0 + (c - threshold - 0.5) * step;
  endtask

  initial begin : cases
    int  conversions;
    int  first_code;
    int  model_search_code;
    real overrange [6];

    void'($urandom(seed));
    apply(0.0);
    for (int c = 0; c < 16; c++)
      bit_time[c] = 13.0 + 0.8 * c;

    // power-up, outputs unknown until reset
    #(1.5 * PERIOD);
    rst_n = 1'b0;
    model_rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #1;
    model_rst_n = 1'b1;
    rst_n = 1'b1;

    begin_case("model_search");
    model_search(conversions, first_code);
    check(first_code == 8, $sformatf("first trial code %0d", first_code));
    check(conversions == 9, $sformatf("%0d conversions to cal_done", conversions));
    model_search_code = model_code;
    $display("# model search: code %0d, %0d conversions", model_code, conversions);
    end_case();

    begin_case("model_codes");
    levels = {};
    for (int c = 0; c < CODES; c++)
      levels.push_back((c - 511.5) * LSB);
    model_convert();
    end_case();

    begin_case("model_edges");
    levels = {};
    for (int c = 1; c < CODES; c++) begin
      levels.push_back(transition(c) - 0.25 * LSB);
      levels.push_back(transition(c) + 0.25 * LSB);
    end
    for (int c = 1; c < CODES; c += 73)
      levels.push_back(transition(c));
    model_convert();
    end_case();

    // alternate ends, so that a wrapped or stuck code shows in the next result
    begin_case("model_overrange");
    overrange = '{1.5, 1.51, 1.6, 2.0, 3.0, 3.6};
    levels = {};
    foreach (overrange[i]) begin
      real beyond;
      beyond = overrange[i];
      levels.push_back(beyond);
      levels.push_back(-beyond - LSB);
      levels.push_back(0.1);
      levels.push_back(-beyond - 0.4 * LSB);
      levels.push_back(beyond + LSB);
      levels.push_back(-0.1);
    end
    model_convert();
    end_case();

    // reset 57 ns into a conversion, while the bits are being decided
    begin_case("model_reset");
    @(negedge clk);
    apply(0.7);
    @(posedge clk);
    #57;
    check(model.ring_en === 1'b1, "ring running when reset is asserted");
    model_rst_n = 1'b0;
    #0.5;
    check(model.controller.up === '0 && model.controller.dn === '0
          && model.controller.ring_en === 1'b0 && model.controller.track_req === 1'b1
          && model_code === '0 && model_data === '0 && model_valid === 1'b0
          && model_cal_done === 1'b0, "outputs at their reset values");
    @(negedge clk);
    #33;
    model_rst_n = 1'b1;
    model_search(conversions, first_code);
    check(first_code == 8, $sformatf("first trial code %0d after reset", first_code));
    check(conversions == 9, $sformatf("%0d conversions to cal_done after reset", conversions));
    check(model_code == model_search_code,
          $sformatf("code %0d after reset, %0d before", model_code, model_search_code));
    levels = {};
    for (int n = 0; n < 40; n++)
      levels.push_back((real'($urandom_range(CODES - 1, 0)) - 511.5 + 0.1 * (n % 9)) * LSB);
    model_convert();
    end_case();

    // delay search on the controller alone
    begin_case("search_all_fit");
    for (int c = 0; c < 16; c++)
      bit_time[c] = 9.0 + 0.4 * c;
    search("all fit", 15, 4);
    end_case();

    begin_case("search_none_fit");
    for (int c = 0; c < 16; c++)
      bit_time[c] = 16.8 + 0.5 * c;
    search("none fit", 0, 4);
    end_case();

    begin_case("search_threshold");
    for (int threshold = 0; threshold < 15; threshold++) begin
      threshold_table(threshold, 0.6);
      check(fitting_code() == threshold, $sformatf("table for %0d", threshold));
      search($sformatf("threshold %0d", threshold), threshold, 2);
    end
    for (int c = 0; c < 16; c++)
      bit_time[c] = 13.0 + 0.8 * c;
    search("table a", fitting_code(), 2);
    for (int c = 0; c < 16; c++)
      bit_time[c] = 10.0 + 1.0 * c;
    search("table b", fitting_code(), 2);
    end_case();

    // the twelfth pulse of code 8 rises before the clk edge that ends the trial and falls after it
    begin_case("search_late_pulse");
    for (int c = 0; c < 16; c++)
      bit_time[c] = 16.6 + (c - 8) * 0.4;
    search("late 8.3 ns", 7, 2);
    bit_time[8] = (PERIOD - 0.5 - drive_delay) / 11.5;
    search("late 0.5 ns", 7, 2);
    threshold_table(4, 0.9);
    bit_time[5] = (PERIOD - 0.2 - drive_delay) / 11.5;
    search("late 0.2 ns", 4, 2);
    end_case();

    begin_case("search_runt");
    runt_mode = 1'b1;
    for (int n = 0; n < 12; n++) begin
      real step;
      step = 0.6 + $urandom_range(800, 0) / 1000.0;
      drive_delay = 2.0 + $urandom_range(2000, 0) / 1000.0;
      for (int c = 0; c < 16; c++)
        bit_time[c] = 9.5 + step * c;
      search($sformatf("runt %0d", n), fitting_code(), 2);
    end
    runt_mode = 1'b0;
    drive_delay = 3.0;
    end_case();

    // one conversion whose bits do not finish, then a tracking period, then a normal one
    begin_case("abandoned");
    for (int c = 0; c < 16; c++)
      bit_time[c] = 13.0 + 0.8 * c;
    search("before abandon", fitting_code(), 2);
    @(negedge clk);
    vin = 300.5;
    @(posedge clk);
    #0.5;
    slow_bit = 25.0;
    @(posedge clk);
    #2;
    slow_bit = 0.0;
    check(valid === 1'b0, "abandoned conversion flagged valid");
    check(track_req === 1'b1 && ring_en === 1'b0, "tracking after the abandoned conversion");
    @(negedge clk);
    check(track_req_late === 1'b1 && ckb === 1'b0 && drive === 1'b0, "ring stopped while tracking");
    vin = 700.5;
    @(posedge clk);
    #2;
    check(valid === 1'b0, "result after the tracking period");
    @(posedge clk);
    #2;
    check(valid === 1'b1 && data === 700, $sformatf("next conversion %0d, valid %b", data, valid));
    convert(4);
    end_case();

    // reset in the middle of a trial, with the ring running
    begin_case("search_reset");
    threshold_table(6, 0.8);
    reset_controller();
    repeat (4) @(posedge clk);
    #120;
    check(ring_en === 1'b1 && cal_done === 1'b0, "reset asserted in a trial");
    search("after reset", 6, 4);
    end_case();

    begin_case("valid_before_cal_done");
    case_failures = early_valid;
    end_case();

    $display("# %0d bit clock edges", edges);
    $display("unknown_outputs %0d", unknown_outputs);
    $display("end logic_tb");
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $display("FAIL watchdog: the cases did not end within %.0f ns", TIME_LIMIT);
    $fatal(1, "logic_tb: time limit");
  end

endmodule
