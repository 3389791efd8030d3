// Controller with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module nowtap_ctrl_cosim (
  input  logic [9:0]  in,    // clk rst_n start start_raw tap_sel[4:0] comp_q
  output logic [15:0] out    // sel[4:0] sample_en xfer evaluate track int_reset cal busy done frame dout overflow
);

  nowtap_ctrl controller (
    .clk(in[9]), .rst_n(in[8]), .start(in[7]), .start_raw(in[6]), .tap_sel(in[5:1]), .comp_q(in[0]),
    .sel(out[15:11]), .sample_en(out[10]), .xfer(out[9]), .evaluate(out[8]), .track(out[7]),
    .int_reset(out[6]), .cal(out[5]), .busy(out[4]), .done(out[3]), .frame(out[2]), .dout(out[1]),
    .overflow(out[0])
  );

endmodule
