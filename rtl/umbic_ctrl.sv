`timescale 1ns / 1ps

// umbic_ctrl sequences dual-slope conversions back to back: 64 clocks of auto-zero (AZ), N1 clocks of
// integration (INT, N1 = 1024 if LEN reads 1 at the first rising edge of AZ, else 64), de-integration
// (DE) until COMP reads 1 or N1 clocks have passed, and one DONE clock that registers CODE, OVR and UNR
// and pulses EOC. Every mux switch closes at a rising edge, S_CM and S_IN open at the falling edge of the
// last clock of their phase and S_REF at the rising edge that ends DE, so U floats for half a clock before
// S_IN and S_REF close and for the whole DONE clock before S_CM does. U holds its level while it floats,
// so the input is integrated from S_IN closing to S_REF closing (or to DONE), exactly N1 clocks, while
// S_IN itself is closed for N1 - 1/2. STROBE is high in the low half of the last INT clock and of every
// DE clock, COMP is sampled at the rising edge that ends it, CODE is the index of the DE clock whose
// strobe first read 1. RST_N low opens every mux switch, closes the AZ switches and clears the count
// and the output register.

module umbic_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       len,
    input  logic       comp,
    output logic       s_in,
    output logic       s_ref,
    output logic       s_cm,
    output logic       azn,
    output logic       azx,
    output logic       oos,
    output logic       strobe,
    output logic [9:0] code,
    output logic       eoc,
    output logic       ovr,
    output logic       unr
);

  typedef enum logic [1:0] {
    AZ   = 2'd0,
    INT  = 2'd1,
    DE   = 2'd2,
    DONE = 2'd3
  } phase_t;

  localparam logic [9:0] AZ_LAST = 10'd63;
  localparam logic [9:0] AZN_OPEN = 10'd61;
  localparam logic [9:0] AZX_OPEN = 10'd62;
  localparam logic [9:0] OOS_OPEN = 10'd63;

  phase_t phase, phase_next;
  logic [9:0] count, count_next;
  logic       long_mode;
  logic       window_last;
  logic       strobe_window;
  logic       cm_closed, in_closed;
  logic       cm_release, in_release;
  logic       strobe_fall, strobe_rise;

  assign window_last = (count == (long_mode ? 10'd1023 : 10'd63));

  // sequence
  always_comb begin
    phase_next = phase;
    count_next = count + 10'd1;
    case (phase)
      AZ:
        if (count == AZ_LAST) begin
          phase_next = INT;
          count_next = '0;
        end
      INT:
        if (window_last) begin
          if (comp) phase_next = DONE;
          else phase_next = DE;
          count_next = '0;
        end
      DE:
        if (comp || window_last) begin
          phase_next = DONE;
          count_next = '0;
        end
      DONE: begin
        phase_next = AZ;
        count_next = '0;
      end
      default: begin
        phase_next = AZ;
        count_next = '0;
      end
    endcase
  end

  // rising-edge registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= AZ;
      count     <= '0;
      long_mode <= 1'b0;
      cm_closed <= 1'b0;
      in_closed <= 1'b0;
      s_ref     <= 1'b0;
      azn       <= 1'b1;
      azx       <= 1'b1;
      oos       <= 1'b1;
      code      <= '0;
      ovr       <= 1'b0;
      unr       <= 1'b0;
      eoc       <= 1'b0;
    end else begin
      phase <= phase_next;
      count <= count_next;

      if (phase == AZ && count == '0) long_mode <= len;

      cm_closed <= (phase_next == AZ);
      in_closed <= (phase_next == INT);
      s_ref     <= (phase_next == DE);
      azn       <= (phase_next == AZ) && (count_next < AZN_OPEN);
      azx       <= (phase_next == AZ) && (count_next < AZX_OPEN);
      oos       <= (phase_next == AZ) && (count_next < OOS_OPEN);
      eoc       <= (phase_next == DONE);

      if (phase_next == DONE && phase != DONE) begin
        code <= (phase == DE) ? count : '0;
        ovr  <= (phase == DE) && !comp;
        unr  <= (phase == INT);
      end
    end
  end

  // falling-edge registers
  assign strobe_window = (phase == INT && window_last) || (phase == DE);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cm_release  <= 1'b0;
      in_release  <= 1'b0;
      strobe_fall <= 1'b0;
    end else begin
      cm_release  <= (phase == AZ && count == AZ_LAST);
      in_release  <= (phase == INT && window_last);
      strobe_fall <= strobe_rise ^ strobe_window;
    end
  end

  // The closed flags change on rising edges and the release flags on falling edges, so these gates
  // open the switches half a clock early without a glitch.
  assign s_cm = cm_closed && !cm_release;
  assign s_in = in_closed && !in_release;

  // The strobe is the XOR of two toggles, one per clock edge, so it is a clean pulse in the clock's
  // low half without gating the clock itself.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) strobe_rise <= 1'b0;
    else strobe_rise <= strobe_fall;
  end

  assign strobe = strobe_fall ^ strobe_rise;

endmodule
