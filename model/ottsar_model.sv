`timescale 1ns/1ps

module ottsar_model #(
  parameter string PARAMETER_FILE = "ottsar_model.params",
  parameter real   VREFP          = 1.275,
  parameter real   VREFN          = 0.525,
  parameter real   VCM            = 0.9,
  parameter real   CONTROL_DELAY  = 2.3,
  // the routed controller's setup budget for dec, as in the co-simulation's dec bridge
  parameter real   DEC_SETUP      = 1.5,
  parameter int    SEED           = 1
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
  localparam int CODES = 16;
  localparam int PH = 0, PL = 1, NH = 2, NL = 3;

  // H groups whose input switches sample vcm, one bit a group and bit DUMMY for the dummy,
  // as in cells/dac_array.spice
  localparam logic [DUMMY:0] VCM_GROUPS = 10'b10_0000_0011;

  function automatic int input_units();
    int units = 0;
    for (int g = 0; g <= DUMMY; g++)
      if (!VCM_GROUPS[g])
        units += g == DUMMY ? 1 : 1 << g;
    return units;
  endfunction

  // H units that take the input, out of the 512 that the DAC steps span
  localparam int INPUT_UNITS = input_units();

  localparam int PARASITIC_P = 0, PARASITIC_N = 1, OFFSET = 2, NOISE = 3, RECOVERY = 4,
                 SAMPLING_OFFSET = 5, TEMPERATURE = 6, CLK_TO_DRIVE = 7,
                 TRACK_REQ_TO_DRIVE = 8, DECISION = 9, SCALARS = 10;

  localparam real BOLTZMANN = 1.380649e-23;
  // the comparator bench's recovery criterion: a 0.375 V step, then a 0.25 LSB residue
  localparam real RECOVERY_STEP    = 0.375;
  localparam real RECOVERY_RESIDUE = 0.37e-3;
  // $dist_normal draws integers, so a unit normal is drawn in millionths
  localparam int  NORMAL_SCALE = 1000000;

  logic       ckb;
  logic       dec;
  logic [8:0] up;
  logic [8:0] dn;
  logic [8:0] up_driven;
  logic [8:0] dn_driven;
  logic       ring_en;
  logic       track_req;
  logic       drive;

  // capacitor weights in farads, by half (PH, PL, NH, NL) and group (bit, then the dummy)
  real weight [0:3][0:DUMMY];
  real parasitic_p;
  real parasitic_n;
  real sum_of [0:3];
  // what the H halves track, the input or vcm
  real on_input [0:3];
  real on_vcm [0:3];
  real total_p;
  real total_n;
  real switched [0:3][0:511];

  // comparator, delay line, phases and dac, in volts and ns
  real comparator_offset;
  real comparator_noise;
  real recovery_tau;
  real comparator_decision;
  real ckb_high [0:CODES-1];
  real ckb_low [0:CODES-1];
  real clk_to_drive;
  real track_req_to_drive;
  real dac_tau [0:BITS-1];
  real sampling_offset;
  real temperature;

  int  noise_seed;
  bit  noise_on;

  real vinp_held;
  real vinn_held;
  real sampled_noise_p;
  real sampled_noise_n;
  real top_p;
  real top_n;
  real comparator_input;

  // settling segment: dac and preamplifier levels at segment_start, heading for segment_target
  real segment_start;
  real segment_dac;
  real segment_preamp;
  real segment_target;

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
  // One name and value a line, in SI units: ph8 to ph0 and ph_dummy for each half (ph, pl,
  // nh, nl), parasitic_p and parasitic_n, comparator_offset, comparator_noise,
  // comparator_recovery, comparator_decision, ckb_high0 to ckb_high15, ckb_low0 to ckb_low15, clk_to_drive,
  // track_req_to_drive, dac_tau8 to dac_tau0, sampling_offset and temperature. Lines starting with # are
  // comments. The simulation stops on a missing file, an unknown, repeated or missing name,
  // or a value outside its range.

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

  function automatic int scalar_index(input string name);
    if (name == "parasitic_p")
      return PARASITIC_P;
    if (name == "parasitic_n")
      return PARASITIC_N;
    if (name == "comparator_offset")
      return OFFSET;
    if (name == "comparator_noise")
      return NOISE;
    if (name == "comparator_recovery")
      return RECOVERY;
    if (name == "comparator_decision")
      return DECISION;
    if (name == "sampling_offset")
      return SAMPLING_OFFSET;
    if (name == "temperature")
      return TEMPERATURE;
    if (name == "clk_to_drive")
      return CLK_TO_DRIVE;
    if (name == "track_req_to_drive")
      return TRACK_REQ_TO_DRIVE;
    return -1;
  endfunction

  // the code of a name made of prefix and a delay code without leading zeros, else -1
  function automatic int code_index(input string name, input string prefix);
    int number;
    int first;
    first = prefix.len();
    if (name.len() < first + 1 || name.len() > first + 2 || name.substr(0, first - 1) != prefix)
      return -1;
    number = 0;
    for (int i = first; i < name.len(); i++) begin
      if (name[i] < "0" || name[i] > "9")
        return -1;
      number = 10 * number + (name[i] - "0");
    end
    if (name.len() == first + 2 && name[first] == "0")
      return -1;
    return number < CODES ? number : -1;
  endfunction

  function automatic bit scalar_in_range(input int index, input real value);
    case (index)
      PARASITIC_P, PARASITIC_N: return value >= 0.0 && value < 1e-9;
      OFFSET, SAMPLING_OFFSET:  return value >= -0.1 && value < 0.1;
      NOISE:                    return value >= 0.0 && value < 0.1;
      RECOVERY, DECISION:       return value >= 0.0 && value < 1e-6;
      TEMPERATURE:              return value >= 0.0 && value < 1000.0;
      CLK_TO_DRIVE, TRACK_REQ_TO_DRIVE: return value > 0.0 && value < 1e-6;
      default:                  return 1'b0;
    endcase
  endfunction

  initial begin : load_parameters
    string file;
    string line;
    string name;
    string extra;
    real   value;
    real   scalar [0:SCALARS-1];
    int    fd;
    int    count;
    int    line_number;
    int    half;
    int    group;
    int    index;
    bit    seen [0:3][0:DUMMY];
    bit    seen_scalar [0:SCALARS-1];
    bit    seen_high [0:CODES-1];
    bit    seen_low [0:CODES-1];
    bit    seen_tau [0:BITS-1];

    if (!$value$plusargs("ottsar_model_parameters=%s", file))
      file = PARAMETER_FILE;
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "ottsar_model: cannot open parameter file %s", file);

    for (int h = 0; h < 4; h++)
      for (int g = 0; g <= DUMMY; g++)
        seen[h][g] = 1'b0;
    for (int i = 0; i < SCALARS; i++)
      seen_scalar[i] = 1'b0;
    for (int i = 0; i < CODES; i++) begin
      seen_high[i] = 1'b0;
      seen_low[i]  = 1'b0;
    end
    for (int k = 0; k < BITS; k++)
      seen_tau[k] = 1'b0;
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name.substr(0, 0) == "#")
        continue;
      if (count != 2 || value != value)
        $fatal(1, "ottsar_model: %s line %0d is not `name value`: %s", file, line_number, line);

      index = scalar_index(name);
      if (index >= 0) begin
        if (seen_scalar[index])
          $fatal(1, "ottsar_model: %s line %0d repeats %s", file, line_number, name);
        if (!scalar_in_range(index, value))
          $fatal(1, "ottsar_model: %s line %0d gives %s an impossible value", file, line_number, name);
        seen_scalar[index] = 1'b1;
        scalar[index] = value;
        continue;
      end

      index = code_index(name, "ckb_high");
      if (index >= 0) begin
        if (seen_high[index])
          $fatal(1, "ottsar_model: %s line %0d repeats %s", file, line_number, name);
        if (!(value > 0.0 && value < 1e-6))
          $fatal(1, "ottsar_model: %s line %0d gives %s an impossible time", file, line_number, name);
        seen_high[index] = 1'b1;
        ckb_high[index] = 1e9 * value;
        continue;
      end

      index = code_index(name, "ckb_low");
      if (index >= 0) begin
        if (seen_low[index])
          $fatal(1, "ottsar_model: %s line %0d repeats %s", file, line_number, name);
        if (!(value > 0.0 && value < 1e-6))
          $fatal(1, "ottsar_model: %s line %0d gives %s an impossible time", file, line_number, name);
        seen_low[index] = 1'b1;
        ckb_low[index] = 1e9 * value;
        continue;
      end

      index = code_index(name, "dac_tau");
      if (index >= 0 && index < BITS) begin
        if (seen_tau[index])
          $fatal(1, "ottsar_model: %s line %0d repeats %s", file, line_number, name);
        if (!(value >= 0.0 && value < 1e-6))
          $fatal(1, "ottsar_model: %s line %0d gives %s an impossible time", file, line_number, name);
        seen_tau[index] = 1'b1;
        dac_tau[index] = 1e9 * value;
        continue;
      end

      half  = name.len() >= 3 ? half_index(name.substr(0, 1)) : -1;
      group = name.len() >= 3 ? group_index(name.substr(2, name.len() - 1)) : -1;
      if (half < 0 || group < 0)
        $fatal(1, "ottsar_model: %s line %0d has an unknown name %s", file, line_number, name);
      if (seen[half][group])
        $fatal(1, "ottsar_model: %s line %0d repeats %s", file, line_number, name);
      if (!(value > 0.0 && value < 1e-9))
        $fatal(1, "ottsar_model: %s line %0d gives %s no capacitance", file, line_number, name);
      seen[half][group] = 1'b1;
      weight[half][group] = value;
    end
    $fclose(fd);

    for (int h = 0; h < 4; h++)
      for (int g = 0; g <= DUMMY; g++)
        if (!seen[h][g])
          $fatal(1, "ottsar_model: %s lacks group %0d of half %0d", file, g, h);
    for (int i = 0; i < SCALARS; i++)
      if (!seen_scalar[i])
        $fatal(1, "ottsar_model: %s lacks scalar parameter %0d", file, i);
    for (int k = 0; k < BITS; k++)
      if (!seen_tau[k])
        $fatal(1, "ottsar_model: %s lacks dac_tau%0d", file, k);
    for (int i = 0; i < CODES; i++) begin
      if (!seen_high[i])
        $fatal(1, "ottsar_model: %s lacks ckb_high%0d", file, i);
      if (!seen_low[i])
        $fatal(1, "ottsar_model: %s lacks ckb_low%0d", file, i);
    end

    parasitic_p       = scalar[PARASITIC_P];
    parasitic_n       = scalar[PARASITIC_N];
    comparator_offset = scalar[OFFSET];
    comparator_noise  = scalar[NOISE];
    recovery_tau      = 1e9 * scalar[RECOVERY] / $ln(RECOVERY_STEP / RECOVERY_RESIDUE);
    comparator_decision = 1e9 * scalar[DECISION];
    sampling_offset   = scalar[SAMPLING_OFFSET];
    temperature       = scalar[TEMPERATURE];
    clk_to_drive       = 1e9 * scalar[CLK_TO_DRIVE];
    track_req_to_drive = 1e9 * scalar[TRACK_REQ_TO_DRIVE];

    // switching tables
    for (int h = 0; h < 4; h++) begin
      sum_of[h] = 0.0;
      on_input[h] = 0.0;
      on_vcm[h] = 0.0;
      for (int g = 0; g <= DUMMY; g++) begin
        sum_of[h] += weight[h][g];
        if (VCM_GROUPS[g])
          on_vcm[h] += weight[h][g];
        else
          on_input[h] += weight[h][g];
      end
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

  // noise source
  // +ottsar_model_noise=0 leaves out the comparator and sampling noise.
  initial begin
    int noise_flag;
    if (!$value$plusargs("ottsar_model_seed=%d", noise_seed))
      noise_seed = SEED;
    noise_on = !$value$plusargs("ottsar_model_noise=%d", noise_flag) || noise_flag != 0;
  end

  function automatic real unit_normal();
    return noise_on ? real'($dist_normal(noise_seed, 0, NORMAL_SCALE)) / NORMAL_SCALE : 0.0;
  endfunction

  // sampling
  // Track_top opens on the rising edge and leaves each top plate with the kT/C noise of its
  // whole capacitance. The charge that the switches leave behind splits sampling_offset
  // between the plates.
  always @(posedge clk) begin
    vinp_held       <= vinp;
    vinn_held       <= vinn;
    sampled_noise_p <= $sqrt(BOLTZMANN * temperature / total_p) * unit_normal();
    sampled_noise_n <= $sqrt(BOLTZMANN * temperature / total_n) * unit_normal();
  end

  // phases
  // drive rises after a clk edge that has lowered track_req, and falls after track_req rises.
  initial drive = 1'b0;

  always @(posedge clk)
    fork
      begin
        #(clk_to_drive);
        if (!track_req)
          drive = 1'b1;
      end
    join_none

  always @(posedge track_req)
    drive <= #(track_req_to_drive) 1'b0;

  // bit clock
  // The ring first rises half a bit after it is enabled, then gives the measured high and low
  // times of the current code. A stop while ckb is high completes the pulse, and a stop while
  // it is low ends the ring at once.
  always begin : ring
    ckb = 1'b0;
    wait (ring_en && drive);
    #((ckb_high[code] + ckb_low[code]) / 2);
    while (ring_en && drive) begin
      ckb = 1'b1;
      #(ckb_high[code]);
      ckb = 1'b0;
      fork : low_phase
        #(ckb_low[code]);
        wait (!(ring_en && drive));
      join_any
      disable low_phase;
    end
  end

  // dac
  // up and dn reach the driver CONTROL_DELAY after the controller sets them, as through the
  // controller's clock-to-output delay.
  always @(up)
    up_driven <= #(CONTROL_DELAY) up;
  always @(dn)
    dn_driven <= #(CONTROL_DELAY) dn;

  // Charge conservation on each top plate, which sampled vcm while the H groups outside
  // VCM_GROUPS sampled the input and every other group sampled vcm. Conversion starts with
  // every H plate on vrefp and every L plate on vrefn, and the parasitic goes to ground.
  // switched[half][pattern] is the capacitance of the groups that a pattern of up or dn has
  // moved, tabulated once the weights are read, because a loop over the groups at every step
  // makes Icarus slow. These are the settled levels.
  assign top_p = !drive ? VCM
                        : VCM + sampled_noise_p + sampling_offset / 2
                          + (on_input[PH] * (VREFP - vinp_held)
                             + on_vcm[PH] * (VREFP - VCM) + sum_of[PL] * (VREFN - VCM)
                             + (VREFP - VREFN) * (switched[PL][up_driven] - switched[PH][dn_driven])) / total_p;
  assign top_n = !drive ? VCM
                        : VCM + sampled_noise_n - sampling_offset / 2
                          + (on_input[NH] * (VREFP - vinn_held)
                             + on_vcm[NH] * (VREFP - VCM) + sum_of[NL] * (VREFN - VCM)
                             + (VREFP - VREFN) * (switched[NL][dn_driven] - switched[NH][up_driven])) / total_n;

  // inp is top_n and inn is top_p
  assign comparator_input = top_n - top_p;

  // settling
  // Each step of the settled level starts a segment. The array moves towards it with the time
  // constant of the group whose step it is (the largest that moved, or group 8 when drive
  // changes), and the preamplifier follows the array with recovery_tau, which the comparator
  // bench's recovery fixes: a 0.375 V step decays to 0.25 LSB in comparator_recovery.
  real        segment_tau;
  logic [8:0] segment_pattern;

  function automatic real decay(input real elapsed, input real tau);
    if (tau <= 0.0)
      return elapsed > 0.0 ? 0.0 : 1.0;
    return $exp(-elapsed / tau);
  endfunction

  function automatic real dac_level(input real now);
    return segment_target + (segment_dac - segment_target) * decay(now - segment_start, segment_tau);
  endfunction

  function automatic real preamp_level(input real now);
    real elapsed;
    real step;
    real lagged;
    elapsed = now - segment_start;
    step    = segment_dac - segment_target;
    if (recovery_tau <= 0.0)
      return dac_level(now);
    if (segment_tau <= 0.0)
      return segment_target + (segment_preamp - segment_target) * decay(elapsed, recovery_tau);
    if (segment_tau - recovery_tau < 1e-6 * recovery_tau && recovery_tau - segment_tau < 1e-6 * recovery_tau)
      return segment_target + (segment_preamp - segment_target + step * elapsed / recovery_tau)
                              * decay(elapsed, recovery_tau);
    lagged = step * segment_tau / (segment_tau - recovery_tau);
    return segment_target + lagged * decay(elapsed, segment_tau)
                          + (segment_preamp - segment_target - lagged) * decay(elapsed, recovery_tau);
  endfunction

  function automatic int moved_group(input logic [8:0] changed);
    for (int k = BITS - 1; k >= 0; k--)
      if (changed[k])
        return k;
    return BITS - 1;
  endfunction

  initial begin
    segment_start   = 0.0;
    segment_dac     = 0.0;
    segment_preamp  = 0.0;
    segment_target  = 0.0;
    segment_tau     = 0.0;
    segment_pattern = '0;
  end

  always @(comparator_input) begin : new_segment
    real now;
    now             = $realtime;
    segment_preamp  = preamp_level(now);
    segment_dac     = dac_level(now);
    segment_start   = now;
    segment_target  = comparator_input;
    segment_tau     = dac_tau[moved_group((up_driven | dn_driven) ^ segment_pattern)];
    segment_pattern = up_driven | dn_driven;
  end

  // comparator
  // The decision is taken on the level at the rising edge and reaches the controller's
  // registers DEC_SETUP after the comparator's decision time, so a decision that comes too
  // late in the ckb pulse leaves the previous one registered. The latch holds it until the
  // next decision.
  initial dec = 1'b0;

  always @(posedge ckb or negedge rst_n)
    if (!rst_n)
      dec <= 1'b0;
    else
      dec <= #(comparator_decision + DEC_SETUP)
             preamp_level($realtime) - comparator_offset + comparator_noise * unit_normal() > 0.0;

endmodule
