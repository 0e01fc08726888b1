`timescale 1ns / 1ps

// umbic_ctrl behind one input and one output vector for d_cosim
module umbic_ctrl_cosim (
    input  logic [ 3:0] din,
    output logic [19:0] dout
);

  logic [3:0] held;
  logic s_in, s_ref, s_cm, azn, azx, oos, strobe, eoc, ovr, unr;
  logic [9:0] code;

  // An adc_bridge reads X while its input is between the thresholds, and Icarus takes 0 to X and
  // X to 1 as two rising edges, so every clock would count twice. Each input therefore keeps its
  // last known level, as an input buffer with hysteresis would.
  always_latch
    for (int i = 0; i < 4; i++) if (din[i] === 1'b0 || din[i] === 1'b1) held[i] <= din[i];

  umbic_ctrl core (
      .clk   (held[3]),
      .rst_n (held[2]),
      .len   (held[1]),
      .comp  (held[0]),
      .s_in  (s_in),
      .s_ref (s_ref),
      .s_cm  (s_cm),
      .azn   (azn),
      .azx   (azx),
      .oos   (oos),
      .strobe(strobe),
      .code  (code),
      .eoc   (eoc),
      .ovr   (ovr),
      .unr   (unr)
  );

  assign dout = {s_in, s_ref, s_cm, azn, azx, oos, strobe, code, eoc, ovr, unr};

endmodule
