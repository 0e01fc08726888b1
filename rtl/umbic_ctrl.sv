`timescale 1ns / 1ps

// umbic_ctrl sequences dual-slope conversions back to back: 32 clocks of auto-zero (AZ), N1 clocks of
// integration (INT, N1 = 1024 if LEN reads 1 at the first rising edge of AZ, else 64), de-integration
// (DE) until COMP reads 1 or N1 clocks have passed, and one DONE clock that registers CODE, OVR and UNR
// and pulses EOC. Every switch changes at a rising edge, and at each mux hand-over (S_CM to S_IN, S_IN
// to S_REF) the old switch opens at the edge where the new one closes, while the input mux delays every
// close by a few tens of ns, so U floats only that long (and for the DONE clock before S_CM closes).
// Both ends of INT are delayed alike, so VIN is integrated for exactly N1 clocks. STROBE is high in the
// low half of the last INT clock and of every DE clock, CODE is the index of the DE clock whose strobe
// first read 1, and RST_N low opens the mux, closes the AZ switches and clears the count and the output
// register.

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

  localparam logic [9:0] AZ_LAST = 10'd31;
  localparam logic [9:0] AZN_OPEN = 10'd29;
  localparam logic [9:0] AZX_OPEN = 10'd30;
  localparam logic [9:0] OOS_OPEN = 10'd31;

  phase_t phase, phase_next;
  logic [9:0] count, count_next;
  logic       long_mode;
  logic       window_last;
  logic       strobe_window;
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
      s_cm      <= 1'b0;
      s_in      <= 1'b0;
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

      s_cm      <= (phase_next == AZ);
      s_in      <= (phase_next == INT);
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
    if (!rst_n) strobe_fall <= 1'b0;
    else strobe_fall <= strobe_rise ^ strobe_window;
  end

  // The strobe is the XOR of two toggles, one per clock edge, so it is a clean pulse in the clock's
  // low half without gating the clock itself.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) strobe_rise <= 1'b0;
    else strobe_rise <= strobe_fall;
  end

  assign strobe = strobe_fall ^ strobe_rise;

endmodule
