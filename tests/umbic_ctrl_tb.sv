`timescale 1ns / 1ps

// Self-checking testbench of the umbic_ctrl sequences
module umbic_ctrl_tb;

  localparam realtime PERIOD = 1000.0;
  localparam realtime LATCH_DELAY = 50.0;
  localparam realtime NEVER = 1.0e12;

  logic clk = 1'b0;
  logic rst_n;
  logic len = 1'b0;
  logic comp = 1'b0;
  logic s_in, s_ref, s_cm, azn, azx, oos, strobe, eoc, ovr, unr;
  logic [9:0] code;

  umbic_ctrl dut (.*);

  // Icarus 13 miscounts $countones and $isunknown on a concatenation, so both read these vectors.
  wire [2:0] mux = {s_in, s_ref, s_cm};
  wire [19:0] outputs = {s_in, s_ref, s_cm, azn, azx, oos, strobe, code, eoc, ovr, unr};

  always #(PERIOD / 2) clk = ~clk;

  // event recorders
  realtime t_azn_fall, t_azx_fall, t_oos_fall, t_cm_fall, t_cm_rise;
  realtime t_in_rise, t_in_fall, t_ref_rise, t_ref_fall, t_eoc_rise, t_eoc_fall;
  int      strobe_count = 0;

  // comparator model
  realtime trip_after_ref = NEVER;
  logic    below_vcm = 1'b0;

  always @(posedge strobe) begin
    if (s_ref) comp <= #(LATCH_DELAY) (($realtime - t_ref_rise) > trip_after_ref);
    else comp <= #(LATCH_DELAY) below_vcm;
  end

  always @(negedge azn) t_azn_fall = $realtime;
  always @(negedge azx) t_azx_fall = $realtime;
  always @(negedge oos) t_oos_fall = $realtime;
  always @(negedge s_cm) t_cm_fall = $realtime;
  always @(posedge s_cm) t_cm_rise = $realtime;
  always @(posedge s_in) t_in_rise = $realtime;
  always @(negedge s_in) t_in_fall = $realtime;
  always @(posedge s_ref) t_ref_rise = $realtime;
  always @(negedge s_ref) t_ref_fall = $realtime;
  always @(posedge eoc) t_eoc_rise = $realtime;
  always @(negedge eoc) t_eoc_fall = $realtime;

  // mux overlap
  int      overlap_count = 0;

  always @(mux) if ($countones(mux) > 1) overlap_count++;

  // strobe in the clock's low half
  int      strobe_errors = 0;
  realtime t_strobe_rise = 0.0;

  always @(posedge strobe) begin
    strobe_count++;
    t_strobe_rise = $realtime;
    if (clk !== 1'b0) strobe_errors++;
  end

  always @(negedge strobe)
    if (rst_n === 1'b1 && (clk !== 1'b1 || $realtime - t_strobe_rise != PERIOD / 2)) strobe_errors++;

  // unknown outputs after the first reset
  bit check_unknown = 1'b0;
  int unknown_count = 0;

  always @(clk)
    if (check_unknown && $isunknown(outputs)) unknown_count++;

  // case bookkeeping
  int    failures = 0;
  bit    case_ok;
  string case_detail;

  task automatic begin_case();
    case_ok = 1'b1;
    case_detail = "";
  endtask

  task automatic expect_true(input bit condition, input string detail);
    if (!condition && case_ok) begin
      case_ok = 1'b0;
      case_detail = detail;
    end
  endtask

  task automatic end_case(input string name);
    if (case_ok) $display("PASS %s", name);
    else begin
      $display("FAIL %s: %s", name, case_detail);
      failures++;
    end
  endtask

  // last conversion
  realtime c_t0;
  realtime c_azn_fall, c_azx_fall, c_oos_fall, c_cm_fall, c_in_rise, c_in_fall, c_ref_rise, c_ref_fall;
  realtime c_eoc_rise, c_eoc_fall, c_cm_rise;
  int c_strobes;
  logic [9:0] c_code;
  logic c_ovr, c_unr;

  // One conversion from the start of its AZ to the end of DONE; t0 is -1 after a reset.
  task automatic convert(input realtime trip, input logic input_below, input realtime t0);
    trip_after_ref = trip;
    below_vcm = input_below;
    strobe_count = 0;
    t_azn_fall = -1.0;
    t_azx_fall = -1.0;
    t_oos_fall = -1.0;
    t_cm_fall = -1.0;
    t_in_rise = -1.0;
    t_in_fall = -1.0;
    t_ref_rise = -1.0;
    t_ref_fall = -1.0;
    t_eoc_rise = -1.0;
    c_t0 = t0;

    @(posedge eoc);
    #1;
    c_azn_fall = t_azn_fall;
    c_azx_fall = t_azx_fall;
    c_oos_fall = t_oos_fall;
    c_cm_fall = t_cm_fall;
    c_in_rise = t_in_rise;
    c_in_fall = t_in_fall;
    c_ref_rise = t_ref_rise;
    c_ref_fall = t_ref_fall;
    c_eoc_rise = t_eoc_rise;
    c_strobes = strobe_count;
    c_code = code;
    c_ovr = ovr;
    c_unr = unr;

    @(negedge eoc);
    #1;
    c_eoc_fall = t_eoc_fall;
    c_cm_rise = t_cm_rise;
  endtask

  function automatic string describe();
    return $sformatf("code %0d ovr %b unr %b strobes %0d s_in %0.1f ns int %0.1f ns de %0.1f ns",
                     c_code, c_ovr, c_unr, c_strobes, c_in_fall - c_in_rise,
                     (c_ref_rise > c_in_rise ? c_ref_rise : c_eoc_rise) - c_in_rise,
                     c_ref_fall - c_ref_rise);
  endfunction

  // Checks the result and the INT and DE windows of a conversion that ran DE.
  task automatic check_de(input int n1, input int expected_code,
                          input logic expected_ovr);
    expect_true(c_code == expected_code && c_ovr == expected_ovr && c_unr == 1'b0, describe());
    expect_true(c_ref_rise - c_in_rise == n1 * PERIOD, describe());
    expect_true(c_in_fall == c_ref_rise, describe());
    expect_true(c_ref_fall - c_ref_rise == (expected_code + 1) * PERIOD, describe());
    expect_true(c_strobes == expected_code + 2, describe());
    expect_true(c_eoc_rise == c_ref_fall, describe());
  endtask

  function automatic bit outputs_in_reset();
    return outputs === {3'b000, 3'b111, 1'b0, 10'd0, 3'b000};
  endfunction

  realtime t_release;

  // A sequence that hangs still ends the run, as a failure.
  initial begin
    #8ms;
    $display("FAIL watchdog: the sequence stalled before %0.1f ns", $realtime);
    $display("failures = %0d", failures + 1);
    $fatal(1, "umbic_ctrl_tb: stalled");
  end

  initial begin
    rst_n = 1'b0;

    // reset at power-up
    #1;
    begin_case();
    expect_true(outputs_in_reset(), "outputs not in their reset state at power-up");
    end_case("reset_power_up");
    check_unknown = 1'b1;

    #2299;
    rst_n = 1'b1;

    // DE codes in 64-count mode
    begin_case();
    convert(20300.0, 1'b0, -1.0);
    check_de(64, 20, 1'b0);
    end_case("de_code_64_round_down");

    begin_case();
    convert(20700.0, 1'b0, c_eoc_fall);
    check_de(64, 21, 1'b0);
    end_case("de_code_64_round_up");

    begin_case();
    expect_true(c_azn_fall - c_t0 == 29 * PERIOD, $sformatf("azn opened %0.1f ns into AZ",
                                                            c_azn_fall - c_t0));
    expect_true(c_azx_fall - c_t0 == 30 * PERIOD, $sformatf("azx opened %0.1f ns into AZ",
                                                            c_azx_fall - c_t0));
    expect_true(c_oos_fall - c_t0 == 31 * PERIOD, $sformatf("oos opened %0.1f ns into AZ",
                                                            c_oos_fall - c_t0));
    end_case("az_release_order");

    begin_case();
    expect_true(c_cm_fall - c_t0 == 32 * PERIOD, $sformatf("s_cm opened %0.1f ns into AZ",
                                                           c_cm_fall - c_t0));
    expect_true(c_in_rise - c_t0 == 32 * PERIOD, $sformatf("s_in closed %0.1f ns into AZ",
                                                           c_in_rise - c_t0));
    expect_true(c_in_fall - c_t0 == 96 * PERIOD, $sformatf("INT ended %0.1f ns after AZ began",
                                                           c_in_fall - c_t0));
    end_case("az_length_32");

    begin_case();
    expect_true(c_cm_fall == c_in_rise, $sformatf("s_cm opened %0.1f ns before s_in closed",
                                                  c_in_rise - c_cm_fall));
    expect_true(c_in_fall == c_ref_rise, $sformatf("s_in opened %0.1f ns before s_ref closed",
                                                   c_ref_rise - c_in_fall));
    end_case("mux_handover_one_edge");

    begin_case();
    expect_true(c_ref_rise - c_in_rise == 64 * PERIOD, describe());
    expect_true(c_in_fall - c_in_rise == 64 * PERIOD, describe());
    end_case("int_window_64");

    begin_case();
    expect_true(c_eoc_fall - c_eoc_rise == PERIOD, $sformatf("eoc high for %0.1f ns",
                                                             c_eoc_fall - c_eoc_rise));
    expect_true(c_cm_rise == c_eoc_fall, "s_cm did not close as the next AZ began");
    end_case("eoc_pulse");

    begin_case();
    convert(NEVER, 1'b1, c_eoc_fall);
    expect_true(c_code == 0 && c_unr == 1'b1 && c_ovr == 1'b0, describe());
    expect_true(c_ref_rise < c_t0 && c_strobes == 1, describe());
    expect_true(c_eoc_rise - c_in_rise == 64 * PERIOD && c_eoc_rise == c_in_fall, describe());
    end_case("unr_skips_de");

    begin_case();
    convert(300.0, 1'b0, c_eoc_fall);
    check_de(64, 0, 1'b0);
    end_case("de_code_zero");

    begin_case();
    convert(NEVER, 1'b0, c_eoc_fall);
    check_de(64, 63, 1'b1);
    end_case("ovr_64");

    // LEN raised during INT applies to the next conversion
    fork
      begin
        @(posedge s_in);
        #10000;
        len = 1'b1;
      end
    join_none
    begin_case();
    convert(NEVER, 1'b0, c_eoc_fall);
    expect_true(c_ref_rise - c_in_rise == 64 * PERIOD, describe());
    end_case("len_rise_mid_conversion");

    begin_case();
    convert(700300.0, 1'b0, c_eoc_fall);
    check_de(1024, 700, 1'b0);
    end_case("de_code_1024");

    begin_case();
    expect_true(c_ref_rise - c_in_rise == 1024 * PERIOD, describe());
    expect_true(c_azn_fall - c_t0 == 29 * PERIOD && c_azx_fall - c_t0 == 30 * PERIOD &&
                c_oos_fall - c_t0 == 31 * PERIOD && c_in_rise - c_t0 == 32 * PERIOD,
                "AZ timing differs in 1024-count mode");
    end_case("int_window_1024");

    // LEN dropped during INT applies to the next conversion
    fork
      begin
        @(posedge s_in);
        #10000;
        len = 1'b0;
      end
    join_none
    begin_case();
    convert(NEVER, 1'b0, c_eoc_fall);
    check_de(1024, 1023, 1'b1);
    end_case("ovr_1024");

    // reset in the strobe of DE clock 5, with code 1023 and ovr still registered
    begin_case();
    trip_after_ref = NEVER;
    @(posedge s_ref);
    expect_true(s_in === 1'b0, "s_in still closed in DE");
    #5700;
    expect_true(strobe === 1'b1 && code == 10'd1023 && ovr === 1'b1, "test setup: not in a DE strobe");
    rst_n = 1'b0;
    #1;
    expect_true(outputs_in_reset(), $sformatf(
                "after reset: mux %b%b%b az %b%b%b strobe %b code %0d eoc %b ovr %b unr %b",
                s_in, s_ref, s_cm, azn, azx, oos, strobe, code, eoc, ovr, unr));
    #3199;
    expect_true(outputs_in_reset(), "outputs left their reset state while rst_n was low");
    rst_n = 1'b1;
    t_release = $realtime;
    end_case("reset_mid_de");

    begin_case();
    convert(46300.0, 1'b0, -1.0);
    check_de(64, 46, 1'b0);
    expect_true(c_in_rise > t_release + 31 * PERIOD && c_in_rise < t_release + 32 * PERIOD,
                $sformatf("INT began %0.1f ns after reset release", c_in_rise - t_release));
    end_case("after_reset");

    // whole-run monitors
    begin_case();
    expect_true(overlap_count == 0, $sformatf("%0d overlaps of s_in, s_ref, s_cm", overlap_count));
    end_case("mux_nonoverlap");

    begin_case();
    expect_true(strobe_errors == 0, $sformatf("%0d strobe edges off the clock's low half",
                                              strobe_errors));
    end_case("strobe_low_half");

    begin_case();
    expect_true(unknown_count == 0, $sformatf("%0d clock edges with an unknown output",
                                              unknown_count));
    end_case("outputs_known");

    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "umbic_ctrl_tb: %0d failing cases", failures);
    $finish;
  end

endmodule
