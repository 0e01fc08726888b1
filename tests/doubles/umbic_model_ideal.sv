`timescale 1ns / 1ps

// Test double of umbic_model, not the model: the real controller with an ideal integrator and comparator
module umbic_model #(
    parameter real VREF = 1.024
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       len,
    input  real        vin,
    output logic [9:0] code,
    output logic       eoc,
    output logic       ovr,
    output logic       unr,
    output logic       comp
);

  logic s_in, s_ref, s_cm, azn, azx, oos, strobe;

  umbic_ctrl controller (
      .clk, .rst_n, .len, .comp, .s_in, .s_ref, .s_cm, .azn, .azx, .oos, .strobe,
      .code, .eoc, .ovr, .unr
  );

  // U keeps its last level while every mux switch is open, as the node does on silicon.
  real     u = 0.0;
  real     area = 0.0;
  realtime t_last = 0.0;

  // area of U - VCM since the last event, in V ns; VINT sits below VINT0 while it is positive
  task automatic advance();
    area = area + u * ($realtime - t_last);
    t_last = $realtime;
  endtask

  always @(s_in, s_ref, s_cm, azx, vin) begin
    advance();
    if (azx) area = 0.0;
    if (s_in) u = vin;
    else if (s_ref) u = -VREF;
    else if (s_cm) u = 0.0;
  end

  // latch
  always @(posedge strobe or negedge rst_n) begin
    if (!rst_n) comp <= 1'b0;
    else begin
      advance();
      comp <= (area <= 0.0);
    end
  end

endmodule
