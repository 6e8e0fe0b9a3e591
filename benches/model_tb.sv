`timescale 1ns/1ps

module model_tb;

  localparam real PERIOD = 200.0;
  localparam real VCMI   = 0.9;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        vinp = VCMI;
  real        vinn = VCMI;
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

  task automatic apply(input real vdiff);
    vinp = VCMI + vdiff / 2;
    vinn = VCMI - vdiff / 2;
  endtask

  // The stimulus file holds one differential input a line, in volts, for the rising edges
  // after reset in turn. Each edge's outputs are printed 1 ns after it, before the next
  // input is applied.
  initial begin : run
    string file;
    string line;
    real   value;
    real   values [$];
    int    fd;
    int    count;

    if (!$value$plusargs("stimulus=%s", file))
      $fatal(1, "model_tb: no +stimulus=FILE given");
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "model_tb: cannot open %s", file);
    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%f", value);
      if (count != 1)
        $fatal(1, "model_tb: %s holds a line that is not a voltage: %s", file, line);
      values.push_back(value);
    end
    $fclose(fd);
    if (values.size() == 0)
      $fatal(1, "model_tb: %s is empty", file);

    // reset
    apply(0.0);
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    apply(values[0]);

    for (int edge_index = 1; edge_index <= values.size() + 1; edge_index++) begin
      @(posedge clk);
      #1;
      $display("edge %0d data %0d valid %0d cal_done %0d code %0d",
               edge_index, data, valid, cal_done, code);
      if (edge_index < values.size())
        apply(values[edge_index]);
    end
    $finish;
  end

endmodule
