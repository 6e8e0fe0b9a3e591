`timescale 1ns/1ps

module ottsar_model #(
  parameter string PARAMETER_FILE = "ottsar_model.params",
  parameter real   VREFP          = 1.275,
  parameter real   VREFN          = 0.525,
  parameter real   VCM            = 0.9,
  parameter real   DRIVE_DELAY    = 1.0,
  parameter real   BIT_PERIOD     = 15.0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vinp,
  input  real        vinn,
  output logic [9:0] data,
  output logic       valid,
  output logic [3:0] code,
  output logic       cal_done
);

  localparam int BITS  = 9;
  localparam int DUMMY = BITS;
  localparam int PH = 0, PL = 1, NH = 2, NL = 3;

  logic       ckb;
  logic       dec;
  logic [8:0] up;
  logic [8:0] dn;
  logic       ring_en;
  logic       track_req;
  logic       drive;

  // capacitor weights in farads, by half (PH, PL, NH, NL) and group (bit, then the dummy)
  real weight [0:3][0:DUMMY];
  real parasitic_p;
  real parasitic_n;
  real sum_of [0:3];
  real total_p;
  real total_n;
  real switched [0:3][0:511];

  real vinp_held;
  real vinn_held;
  real top_p;
  real top_n;
  real comparator_input;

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

  // parameter file
  // One name and value a line, in farads: ph8 to ph0 and ph_dummy for each half (ph, pl,
  // nh, nl), then parasitic_p and parasitic_n. Lines starting with # are comments. The
  // simulation stops on a missing file, an unknown, repeated or missing name, or a value
  // that is not a capacitance.

  // if chains, because Icarus compiles a case on strings wrongly
  function automatic int half_index(input string prefix);
    if (prefix == "ph")
      return PH;
    if (prefix == "pl")
      return PL;
    if (prefix == "nh")
      return NH;
    if (prefix == "nl")
      return NL;
    return -1;
  endfunction

  function automatic int group_index(input string suffix);
    if (suffix == "_dummy")
      return DUMMY;
    if (suffix.len() != 1 || suffix[0] < "0" || suffix[0] > "8")
      return -1;
    return suffix[0] - "0";
  endfunction

  initial begin : load_parameters
    string file;
    string line;
    string name;
    string extra;
    real   value;
    int    fd;
    int    count;
    int    line_number;
    int    half;
    int    group;
    bit    seen [0:3][0:DUMMY];
    bit    seen_parasitic [0:1];

    if (!$value$plusargs("ottsar_model_parameters=%s", file))
      file = PARAMETER_FILE;
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "ottsar_model: cannot open parameter file %s", file);

    for (int h = 0; h < 4; h++)
      for (int g = 0; g <= DUMMY; g++)
        seen[h][g] = 1'b0;
    seen_parasitic[0] = 1'b0;
    seen_parasitic[1] = 1'b0;
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name.substr(0, 0) == "#")
        continue;
      if (count != 2 || !(value >= 0.0 && value < 1.0))
        $fatal(1, "ottsar_model: %s line %0d is not `name value`: %s", file, line_number, line);

      if (name == "parasitic_p" || name == "parasitic_n") begin
        half = name == "parasitic_p" ? 0 : 1;
        if (seen_parasitic[half])
          $fatal(1, "ottsar_model: %s line %0d repeats %s", file, line_number, name);
        seen_parasitic[half] = 1'b1;
        if (half == 0)
          parasitic_p = value;
        else
          parasitic_n = value;
        continue;
      end

      half  = name.len() >= 3 ? half_index(name.substr(0, 1)) : -1;
      group = name.len() >= 3 ? group_index(name.substr(2, name.len() - 1)) : -1;
      if (half < 0 || group < 0)
        $fatal(1, "ottsar_model: %s line %0d has an unknown name %s", file, line_number, name);
      if (seen[half][group])
        $fatal(1, "ottsar_model: %s line %0d repeats %s", file, line_number, name);
      if (value <= 0.0)
        $fatal(1, "ottsar_model: %s line %0d gives %s no capacitance", file, line_number, name);
      seen[half][group] = 1'b1;
      weight[half][group] = value;
    end
    $fclose(fd);

    for (int h = 0; h < 4; h++)
      for (int g = 0; g <= DUMMY; g++)
        if (!seen[h][g])
          $fatal(1, "ottsar_model: %s lacks group %0d of half %0d", file, g, h);
    if (!seen_parasitic[0] || !seen_parasitic[1])
      $fatal(1, "ottsar_model: %s lacks a top-plate parasitic", file);

    // switching tables
    for (int h = 0; h < 4; h++) begin
      sum_of[h] = weight[h][DUMMY];
      for (int k = 0; k < BITS; k++)
        sum_of[h] += weight[h][k];
      for (int pattern = 0; pattern < 512; pattern++) begin
        switched[h][pattern] = 0.0;
        for (int k = 0; k < BITS; k++)
          if (pattern[k])
            switched[h][pattern] += weight[h][k];
      end
    end
    total_p = sum_of[PH] + sum_of[PL] + parasitic_p;
    total_n = sum_of[NH] + sum_of[NL] + parasitic_n;
  end

  // sampling
  always @(posedge clk) begin
    vinp_held <= vinp;
    vinn_held <= vinn;
  end

  // phases
  assign #(DRIVE_DELAY) drive = !track_req;

  // bit clock
  // The ring first rises half a bit after it is enabled and always completes a high phase.
  always begin
    ckb = 1'b0;
    wait (ring_en && drive);
    #(BIT_PERIOD / 2);
    if (ring_en && drive) begin
      ckb = 1'b1;
      #(BIT_PERIOD / 2);
    end
  end

  // dac
  // Charge conservation on each top plate, which sampled vcm while its H half sampled the
  // input and its L half and the H dummy sampled vcm. Conversion starts with every H plate
  // on vrefp and every L plate on vrefn, and the parasitic goes to ground. switched[half][pattern] is the
  // capacitance of the groups that a pattern of up or dn has moved, tabulated once the
  // weights are read, because a loop over the groups at every step makes Icarus slow.
  assign top_p = !drive ? VCM
                        : VCM + ((sum_of[PH] - weight[PH][DUMMY]) * (VREFP - vinp_held)
                                 + weight[PH][DUMMY] * (VREFP - VCM) + sum_of[PL] * (VREFN - VCM)
                                 + (VREFP - VREFN) * (switched[PL][up] - switched[PH][dn])) / total_p;
  assign top_n = !drive ? VCM
                        : VCM + ((sum_of[NH] - weight[NH][DUMMY]) * (VREFP - vinn_held)
                                 + weight[NH][DUMMY] * (VREFP - VCM) + sum_of[NL] * (VREFN - VCM)
                                 + (VREFP - VREFN) * (switched[NL][dn] - switched[NH][up])) / total_n;

  // comparator
  // inp is top_n and inn is top_p. The latch holds the decision until the next rising edge.
  assign comparator_input = top_n - top_p;

  always @(posedge ckb or negedge rst_n)
    if (!rst_n)
      dec <= 1'b0;
    else
      dec <= comparator_input > 0.0;

endmodule
