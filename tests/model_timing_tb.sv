`timescale 1ns/1ps

module model_timing_tb;

  localparam real PERIOD = 200.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        vinp = 0.9;
  real        vinn = 0.9;
  logic [9:0] data;
  logic       valid;
  logic [3:0] code;
  logic       cal_done;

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

  // edges as `name time` lines in ns, from reset release to the end of the search
  always @(posedge clk)
    if (rst_n)
      $display("clk %.3f", $realtime);

  always @(dut.drive)
    if (rst_n)
      $display("drive_%s %.3f", dut.drive ? "rise" : "fall", $realtime);

  always @(dut.track_req)
    if (rst_n)
      $display("track_req_%s %.3f", dut.track_req ? "rise" : "fall", $realtime);

  always @(dut.ckb)
    if (rst_n)
      $display("ckb_%s %.3f", dut.ckb ? "rise" : "fall", $realtime);

  initial begin
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (12) @(posedge clk);
    #1 $display("code %0d cal_done %0d", code, cal_done);
    $finish;
  end

endmodule
