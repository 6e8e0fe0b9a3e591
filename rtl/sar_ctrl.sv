`timescale 1ns/1ps

module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ckb,
  input  logic       dec,
  output logic [8:0] up,
  output logic [8:0] dn,
  output logic       ring_en,
  output logic       track_req,
  output logic [3:0] code,
  output logic [9:0] data,
  output logic       valid,
  output logic       cal_done
);

  typedef enum logic [2:0] {
    IDLE,
    WARM_UP,
    PRE_TRIAL,
    TRIAL,
    READ,
    CONVERT
  } stage_t;

  stage_t      stage;
  logic        run;
  logic        trial;
  logic        trial_closed;
  logic [1:0]  trial_bit;
  logic        start_token;

  logic        armed_token;
  logic        count_clear;
  logic [9:0]  made;
  logic [9:0]  bits;
  logic [9:0]  downs;
  logic [10:0] chain;
  logic        pass;

  logic        done;
  logic        finished;
  logic [9:0]  next_made;

  assign done     = made[0];
  assign finished = run && done && !trial;

  // outputs
  assign up        = bits[9:1];
  assign dn        = downs[9:1];
  assign ring_en   = run && (trial || !done);
  assign track_req = !run || (done && !trial);

  // sar and counter clear
  // start_token toggles on the clk edge that starts a conversion, which clears the
  // ckb side at once. The clear is released on the first ckb rising edge, half a
  // bit before the first decision is registered. up and dn are held when a trial
  // ends or a conversion is abandoned, because drive falls about 1 ns after that
  // edge and a plate whose select falls first would briefly see both references.
  assign count_clear = !rst_n || (start_token != armed_token);

  always_ff @(posedge ckb or negedge rst_n)
    if (!rst_n)
      armed_token <= 1'b0;
    else
      armed_token <= start_token;

  // successive approximation
  // dn has a register of its own rather than ~bits & made, which could pulse high when
  // count_clear clears bits ahead of made at the start of a conversion.
  assign next_made = {1'b1, made[9:1]};

  always_ff @(negedge ckb or posedge count_clear)
    if (count_clear) begin
      made  <= '0;
      bits  <= '0;
      downs <= '0;
    end else if (!done) begin
      made  <= next_made;
      bits  <= bits | ({10{dec}} & (next_made ^ made));
      downs <= downs | ({10{!dec}} & (next_made ^ made));
    end

  // trial cycle count
  // The chain is a thermometer so that a runt ckb pulse moves the count by one at most.
  always_ff @(negedge ckb or posedge count_clear)
    if (count_clear)
      chain <= '0;
    else
      chain <= {chain[9:0], 1'b1};

  // trial_closed is set by the clk edge that ends the trial, so that a ckb pulse
  // still in flight at that edge cannot pass a code that did not fit.
  always_ff @(negedge ckb or posedge count_clear)
    if (count_clear)
      pass <= 1'b0;
    else if (chain[10] && !trial_closed)
      pass <= 1'b1;

  // sequencing and search
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage        <= IDLE;
      run          <= 1'b0;
      trial        <= 1'b0;
      trial_closed <= 1'b1;
      trial_bit    <= 2'd3;
      start_token  <= 1'b0;
      code         <= 4'd0;
      data         <= '0;
      valid        <= 1'b0;
      cal_done     <= 1'b0;
    end else begin
      if (run)
        data <= bits;
      // the warm-up conversion runs at code 0 and is never flagged
      valid <= finished && cal_done;

      trial        <= 1'b0;
      trial_closed <= 1'b1;

      case (stage)
        IDLE: begin
          run         <= 1'b1;
          start_token <= !start_token;
          stage       <= WARM_UP;
        end

        WARM_UP, PRE_TRIAL: begin
          if (stage == PRE_TRIAL || done) begin
            code         <= 4'b1000;
            trial_bit    <= 2'd3;
            run          <= 1'b1;
            trial        <= 1'b1;
            trial_closed <= 1'b0;
            start_token  <= !start_token;
            stage        <= TRIAL;
          end else begin
            run   <= 1'b0;
            stage <= PRE_TRIAL;
          end
        end

        // the ring runs on through the whole period, then one period of tracking
        TRIAL: begin
          run   <= 1'b0;
          stage <= READ;
        end

        // pass is sampled on the same edge whose token toggle clears it, so the path
        // clk -> start_token -> count_clear -> pass must be checked as a hold path
        READ: begin
          run         <= 1'b1;
          start_token <= !start_token;
          if (!pass)
            code[trial_bit] <= 1'b0;
          if (trial_bit == 2'd0) begin
            cal_done <= 1'b1;
            stage    <= CONVERT;
          end else begin
            code[trial_bit - 2'd1] <= 1'b1;
            trial_bit    <= trial_bit - 2'd1;
            trial        <= 1'b1;
            trial_closed <= 1'b0;
            stage        <= TRIAL;
          end
        end

        default: begin
          if (!run || done) begin
            run         <= 1'b1;
            start_token <= !start_token;
          end else
            run <= 1'b0;
        end
      endcase
    end

endmodule
