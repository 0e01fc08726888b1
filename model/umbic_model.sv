`timescale 1ns / 1ps

// umbic_model is the converter in real numbers around the real controller. The integrator is solved in
// closed form between events (switch changes, clock edges and latch strobes): the line current with
// Rint's distributed lag as a sum of modes, the Cff branch as one exponential, the op-amp as one pole
// in the integrator loop, and the preamp as one pole ahead of the latch. The comparator decides at the
// strobe, delayed by the delay cell, and its held decision goes back to the controller.
module umbic_model #(
    // Defaults: the parameters that the model bench derived at tt; the bench overrides every one
    // integrator
    parameter real RINT_OHM = 25.0e6,
    parameter real CINT_F = 60.06e-12,
    parameter real LINE_LAG_S = 3.03e-6,
    parameter real CFF_F = 0.1213e-12,
    parameter real CFF_TAU_S = 2.19e-6,
    parameter real OPAMP_GAIN = 1.9e5,
    parameter real LOOP_UGF_HZ = 0.99e6,
    parameter real VINT_FLOOR_V = 0.072,
    parameter real VOS_V = -22.0e-6,

    // comparator and strobe
    parameter real TRIP_V = -8.8e-6,
    parameter real PREAMP_TAU_S = 0.203e-6,
    parameter real STROBE_DELAY_S = 0.341e-6,
    parameter real MUX_DELAY_S = 45.0e-9,

    // references and sources
    parameter real VCM_V = 1.65,
    parameter real VREF_V = 1.024,
    parameter real RSRC_VIN_OHM = 10.0e3,
    parameter real RSRC_REF_OHM = 1.0e3,
    parameter real RSRC_CM_OHM = 1.0e3,
    parameter real RMUX_IN_OHM = 1.0e3,
    parameter real RMUX_REF_OHM = 0.43e3,
    parameter real RMUX_CM_OHM = 0.69e3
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

  localparam int LINE_MODES = 16;
  localparam int TERMS = LINE_MODES + 1;
  localparam int FF = LINE_MODES;
  localparam real PI = 3.14159265358979;
  localparam real FLOOR_MARGIN_V = 0.05;

  logic s_in, s_ref, s_cm, azn, azx, oos, strobe;

  umbic_ctrl ctrl (
      .clk   (clk),
      .rst_n (rst_n),
      .len   (len),
      .comp  (comp),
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

  // rates of the line modes, the Cff branch, the op-amp and the preamp
  real rate[TERMS];
  real weight[LINE_MODES];
  real to_opamp[TERMS];
  real to_preamp[TERMS];
  real opamp_rate, preamp_rate, opamp_to_preamp;

  // state: U and its path, the current terms into N, and VINT - VINT0 with its slope and the
  // preamp's view of it
  real u, r_path, i_steady;
  real current[TERMS];
  real vint, slope, seen;
  real floor_rel;
  logic held_int, held_comp;

  // the comparator's input at the last two strobes, against its trip level
  real margin = 0.0;
  real margin_before = 0.0;

  // Exponentials of the last few step lengths, kept because the same steps recur every clock
  localparam int SLOTS = 4;
  localparam int ROW = TERMS + 2;
  longint slot_ps[SLOTS];
  real slot_exp[SLOTS*ROW];
  int slot_next = 0;
  longint last_ps = 0;
  int active = 0;
  real s_term[TERMS];

  // A rate equal to the op-amp's or the preamp's would divide by zero, so it is moved by 0.1 %.
  function automatic real apart(input real r, input real from);
    return (r > 0.999 * from && r < 1.001 * from) ? 1.002 * from : r;
  endfunction

  // The weights keep the continuous line's alternating modes, scaled so that the modes kept hold
  // exactly the lag charge LINE_LAG_S.
  initial begin
    real alternating, scale;
    opamp_rate = 2.0 * PI * LOOP_UGF_HZ;
    preamp_rate = apart(1.0 / PREAMP_TAU_S, opamp_rate);
    alternating = 0.0;
    for (int n = 1; n <= LINE_MODES; n++) alternating += ((n % 2) ? 1.0 : -1.0) / (n * n);
    scale = (PI * PI / 12.0) / alternating;
    for (int n = 1; n <= LINE_MODES; n++) begin
      rate[n-1] = n * n * PI * PI / (6.0 * LINE_LAG_S);
      weight[n-1] = ((n % 2) ? -2.0 : 2.0) * scale;
    end
    rate[FF] = 1.0 / CFF_TAU_S;
    for (int j = 0; j < TERMS; j++) begin
      rate[j] = apart(apart(rate[j], opamp_rate), preamp_rate);
      to_opamp[j] = opamp_rate / (opamp_rate - rate[j]);
      to_preamp[j] = preamp_rate / (preamp_rate - rate[j]);
      current[j] = 0.0;
      s_term[j] = 0.0;
    end
    for (int k = 0; k < SLOTS; k++) slot_ps[k] = -1;
    opamp_to_preamp = preamp_rate / (preamp_rate - opamp_rate);
    floor_rel = VINT_FLOOR_V - VCM_V;
    u = 0.0;
    r_path = RINT_OHM + RMUX_CM_OHM + RSRC_CM_OHM;
    i_steady = 0.0;
    vint = 0.0;
    slope = 0.0;
    seen = 0.0;
    held_int = 1'b1;
    held_comp = 1'b1;
    comp = 1'b0;
  end

  function automatic int slot_for(input longint dt_ps);
    real dt;
    int base;
    for (int k = 0; k < SLOTS; k++) if (slot_ps[k] == dt_ps) return k * ROW;
    dt = dt_ps * 1.0e-12;
    base = slot_next * ROW;
    slot_ps[slot_next] = dt_ps;
    for (int j = 0; j < TERMS; j++) slot_exp[base+j] = $exp(-rate[j] * dt);
    slot_exp[base+TERMS] = $exp(-opamp_rate * dt);
    slot_exp[base+TERMS+1] = $exp(-preamp_rate * dt);
    slot_next = (slot_next + 1) % SLOTS;
    return base;
  endfunction

  // Closed-form step of the integrator and the preamp to now. The drive of VINT's slope is -i/Cint,
  // which the op-amp follows through its pole, and the preamp follows VINT through its own.
  task advance();
    longint now_ps, dt_ps;
    real dt, drive, rest, level, e_op, e_pre, e_term;
    int base;
    now_ps = longint'($realtime * 1000.0 + 0.5);
    dt_ps = now_ps - last_ps;
    if (dt_ps <= 0) return;
    last_ps = now_ps;
    dt = dt_ps * 1.0e-12;
    base = slot_for(dt_ps);
    e_op = slot_exp[base+TERMS];
    e_pre = slot_exp[base+TERMS+1];
    drive = -i_steady / CINT_F;

    // slope: s(t) = drive + sum s_term e^(-rate t) + rest e^(-opamp_rate t)
    // VINT(t) = level + drive t - sum s_term/rate e^(-rate t) - rest/opamp_rate e^(-opamp_rate t)
    rest = slope - drive;
    level = vint;
    if (active > 0)
      for (int j = 0; j < TERMS; j++) begin
        s_term[j] = -current[j] / CINT_F * to_opamp[j];
        rest -= s_term[j];
        level += s_term[j] / rate[j];
      end
    level += rest / opamp_rate;

    seen = seen * e_pre + level * (1.0 - e_pre) + drive * (dt - (1.0 - e_pre) / preamp_rate)
        - rest / opamp_rate * opamp_to_preamp * (e_op - e_pre);
    vint = level + drive * dt - rest / opamp_rate * e_op;
    slope = drive + rest * e_op;
    if (active > 0) begin
      active = 0;
      for (int j = 0; j < TERMS; j++)
        if (current[j] != 0.0) begin
          e_term = slot_exp[base+j];
          seen -= s_term[j] / rate[j] * to_preamp[j] * (e_term - e_pre);
          vint -= s_term[j] / rate[j] * e_term;
          slope += s_term[j] * e_term;
          current[j] *= e_term;
          if (current[j] < 1.0e-21 && current[j] > -1.0e-21) current[j] = 0.0;
          else active++;
        end
    end

    // auto-zero holds the integrator, and S_oos holds the comparator's zero at VINT0
    if (held_int) begin
      vint = 0.0;
      slope = 0.0;
    end
    if (held_comp) seen = vint;
  endtask

  // Current into N apart from the transients: the source through its path, the residual offset, and
  // the summing node's own error. Below its floor the op-amp output stops, so the summing node
  // rises by the shortfall and the line current falls.
  task automatic settle_current();
    real out, node;
    out = (vint > floor_rel) ? vint : floor_rel;
    node = -out / OPAMP_GAIN + ((vint < floor_rel) ? floor_rel - vint : 0.0);
    i_steady = held_int ? u / r_path : (u + VOS_V - node) / r_path;
  endtask

  // A step of U starts the line's modes against the step in steady current, and the Cff branch
  // passes Cff dU through its own time constant.
  task automatic move_u(input real level, input real path);
    real i_before, du;
    i_before = i_steady;
    du = level - u;
    u = level;
    r_path = path;
    settle_current();
    for (int n = 0; n < LINE_MODES; n++) current[n] += weight[n] * (i_steady - i_before);
    current[FF] += CFF_F * du / CFF_TAU_S;
    active = TERMS;
  endtask

  // mux: U follows the closed switch and holds its level while every switch is open. The drivers
  // close a switch MUX_DELAY_S after its phase, so INT and DE start that late; the old switch
  // opens at once, but U holds its level until then, so both are taken MUX_DELAY_S late.
  logic in_closed = 1'b0, ref_closed = 1'b0, cm_closed = 1'b0;
  always @(s_in) in_closed <= #(MUX_DELAY_S * 1.0e9) s_in;
  always @(s_ref) ref_closed <= #(MUX_DELAY_S * 1.0e9) s_ref;
  always @(s_cm) cm_closed <= #(MUX_DELAY_S * 1.0e9) s_cm;

  always @(in_closed, ref_closed, cm_closed, vin) begin
    advance();
    if (in_closed === 1'b1) move_u(vin, RINT_OHM + RMUX_IN_OHM + RSRC_VIN_OHM);
    else if (ref_closed === 1'b1) move_u(-VREF_V, RINT_OHM + RMUX_REF_OHM + RSRC_REF_OHM);
    else if (cm_closed === 1'b1) move_u(0.0, RINT_OHM + RMUX_CM_OHM + RSRC_CM_OHM);
  end

  // auto-zero switches
  always @(azn, oos) begin
    advance();
    held_int = (azn !== 1'b0);
    held_comp = (oos !== 1'b0);
    settle_current();
  end

  // Near the floor the summing node's error is followed clock by clock. Elsewhere it is a few
  // microvolts and is renewed at the switch events and strobes alone, which keeps a ramp fast.
  always @(posedge clk)
    if (!held_int && vint < floor_rel + FLOOR_MARGIN_V) begin
      advance();
      settle_current();
    end

  // latch decision at the delayed strobe, held until the next one
  always @(posedge strobe) begin
    #(STROBE_DELAY_S * 1.0e9);
    advance();
    settle_current();
    margin_before = margin;
    margin = seen - TRIP_V;
    comp <= (seen >= TRIP_V);
  end

  always @(negedge rst_n) comp <= 1'b0;

endmodule
