`timescale 1ns/1ps

// The simulator bridge reorders scalar ports, so the controller is reached through
// vectors listed most significant first. ivlng garbles vectors wider than 32 bits
// (bits 4 to 31 of a 36-bit port hang the run), so the 36 outputs leave through two
// ports, which d_cosim concatenates in declaration order.
module sar_ctrl_cosim (
  input  wire [3:0]  in_vec,
  output wire [31:0] out_vec_high,
  output wire [3:0]  out_vec_low
);

  wire [8:0] up, dn;
  wire       ring_en, track_req, valid, cal_done;
  wire [3:0] code;
  wire [9:0] data;

  sar_ctrl controller (
    .clk(in_vec[3]),
    .rst_n(in_vec[2]),
    .ckb(in_vec[1]),
    .dec(in_vec[0]),
    .up(up),
    .dn(dn),
    .ring_en(ring_en),
    .track_req(track_req),
    .code(code),
    .data(data),
    .valid(valid),
    .cal_done(cal_done)
  );

  assign {out_vec_high, out_vec_low} = {up, dn, ring_en, track_req, code, data, valid, cal_done};

endmodule
