`timescale 1ns / 1ps

// Self-checking testbench of the converter model with its controller
module umbic_logic_tb;

  localparam realtime PERIOD = 1000.0;
  localparam real FULL_SCALE = 1.024;
  localparam int RAMP_POINTS = 33;
  localparam int AZ_CLOCKS = 32;

  // The model's own error is allowed one count either side of round(N1 vin / 1.024 V).
  localparam int TOLERANCE = 1;

  // the longest conversion, OVR at 1024 counts, takes 2081 clocks
  localparam int EOC_TIMEOUT = 2200;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       len = 1'b0;
  real        vin = 0.0;
  logic [9:0] code;
  logic       eoc, ovr, unr, comp;

  umbic_model dut (.clk, .rst_n, .len, .vin, .code, .eoc, .ovr, .unr, .comp);

  // Icarus 13 miscounts $isunknown on a concatenation, so it reads this vector.
  wire [12:0] outputs = {code, eoc, ovr, unr};

  always #(PERIOD / 2) clk = ~clk;

  // EOC pulse width
  realtime t_eoc_rise = -1.0;
  int      eoc_pulses = 0;
  int      eoc_width_errors = 0;
  realtime bad_eoc_width = 0.0;

  always @(posedge eoc) t_eoc_rise = $realtime;

  always @(negedge eoc)
    if (rst_n === 1'b1) begin
      eoc_pulses++;
      if ($realtime - t_eoc_rise < PERIOD - 0.001 || $realtime - t_eoc_rise > PERIOD + 0.001) begin
        eoc_width_errors++;
        bad_eoc_width = $realtime - t_eoc_rise;
      end
    end

  // Result stability. A change of CODE, OVR or UNR later than the rise of the EOC pulse it belongs
  // to is caught as EOC falls, and any other change by the sample in the middle of each clock.
  realtime    t_result_change = -1.0;
  int         result_errors = 0;
  string      result_error_detail = "";
  logic [11:0] result_sample;
  logic       eoc_sample;
  bit         sample_valid = 1'b0;

  always @(code, ovr, unr) t_result_change = $realtime;

  always @(negedge eoc)
    if (rst_n === 1'b1 && t_result_change > t_eoc_rise + 0.001) begin
      result_errors++;
      result_error_detail = $sformatf("result changed %0.1f ns after EOC rose at %0.1f ns",
                                      t_result_change - t_eoc_rise, t_eoc_rise);
    end

  always @(negedge clk) begin
    if (rst_n !== 1'b1) sample_valid = 1'b0;
    else begin
      if (sample_valid && {code, ovr, unr} !== result_sample &&
          !(eoc === 1'b1 && eoc_sample === 1'b0)) begin
        result_errors++;
        result_error_detail = $sformatf("result changed without an EOC before %0.1f ns", $realtime);
      end
      result_sample = {code, ovr, unr};
      eoc_sample = eoc;
      sample_valid = 1'b1;
    end
  end

  // unknown outputs
  int unknown_count = 0;

  always @(clk)
    if ($realtime > 0.0 && $isunknown(outputs)) unknown_count++;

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

  // Conversions are timed from the previous EOC rise, or from the release of RST_N. After a release
  // AZ starts at once and the first rising edge already counts, so the EOC comes one clock sooner.
  realtime    t_start = 0.0;
  bit         start_is_reset = 1'b1;
  bit         r_seen;
  int         r_code;
  logic       r_ovr, r_unr;
  int         r_clocks;
  real        r_vin;
  int         r_n1;

  function automatic realtime az_start();
    return start_is_reset ? t_start : t_start + PERIOD;
  endfunction

  task automatic at_clock(input real clocks);
    #(az_start() + clocks * PERIOD - $realtime);
  endtask

  // Sets VIN and LEN for the next conversion, which is already due, and waits for its EOC.
  task automatic convert(input real value, input logic long);
    vin = value;
    len = long;
    r_vin = value;
    r_n1 = long ? 1024 : 64;
    r_seen = 1'b0;
    for (int i = 0; i < EOC_TIMEOUT && !r_seen; i++) begin
      @(posedge clk);
      #(PERIOD / 4);
      if (eoc === 1'b1) r_seen = 1'b1;
    end
    r_code = r_seen ? int'(code) : -1;
    r_ovr = ovr;
    r_unr = unr;
    if (start_is_reset) r_clocks = $rtoi($ceil((t_eoc_rise - t_start) / PERIOD));
    else r_clocks = $rtoi((t_eoc_rise - t_start) / PERIOD + 0.5);
    if (!r_seen) r_clocks = -1;
    t_start = t_eoc_rise;
    start_is_reset = 1'b0;
  endtask

  function automatic int ideal_code(input int n1, input real value);
    return $rtoi(n1 * value / FULL_SCALE + 0.5);
  endfunction

  // AZ, INT, DE (skipped on UNR, N1 clocks on OVR) and DONE
  function automatic int expected_clocks(input int n1, input int result, input logic under,
                                         input bit after_reset);
    return AZ_CLOCKS + (after_reset ? 0 : 1) + n1 + (under ? 0 : result + 1);
  endfunction

  function automatic string describe();
    if (!r_seen) return $sformatf("vin %0.5f V, N1 %0d: no EOC within %0d clocks", r_vin, r_n1,
                                  EOC_TIMEOUT);
    return $sformatf("vin %0.5f V, N1 %0d: code %0d ovr %b unr %b after %0d clocks", r_vin, r_n1,
                     r_code, r_ovr, r_unr, r_clocks);
  endfunction

  // Checks the last conversion of an input inside the range against the ideal code and its length.
  task automatic check_in_range(input bit after_reset);
    int ideal;
    ideal = ideal_code(r_n1, r_vin);
    expect_true(r_seen, describe());
    expect_true(r_code >= ideal - TOLERANCE && r_code <= ideal + TOLERANCE,
                {describe(), $sformatf(", ideal %0d", ideal)});
    expect_true(r_ovr === 1'b0 && r_unr === 1'b0, describe());
    expect_true(r_clocks == expected_clocks(r_n1, r_code, 1'b0, after_reset),
                {describe(), $sformatf(", expected %0d clocks",
                                       expected_clocks(r_n1, r_code, 1'b0, after_reset))});
  endtask

  task automatic check_over_range();
    expect_true(r_seen && r_code == r_n1 - 1 && r_ovr === 1'b1 && r_unr === 1'b0, describe());
    expect_true(r_clocks == expected_clocks(r_n1, r_code, 1'b0, 1'b0), {describe(), $sformatf(
                ", expected %0d clocks", expected_clocks(r_n1, r_code, 1'b0, 1'b0))});
  endtask

  task automatic check_under_range();
    expect_true(r_seen && r_code == 0 && r_unr === 1'b1 && r_ovr === 1'b0, describe());
    expect_true(r_clocks == expected_clocks(r_n1, 0, 1'b1, 1'b0), {describe(), $sformatf(
                ", expected %0d clocks", expected_clocks(r_n1, 0, 1'b1, 1'b0))});
  endtask

  // A ramp fails on its first point outside the tolerance and reports how many were.
  task automatic run_ramp(input logic long, input real first, input real step, input string name);
    int    misses = 0;
    string first_miss = "";
    for (int k = 0; k < RAMP_POINTS; k++) begin
      begin_case();
      convert(first + k * step, long);
      check_in_range(1'b0);
      if (!case_ok) begin
        if (misses == 0) first_miss = case_detail;
        misses++;
      end
    end
    begin_case();
    expect_true(misses == 0, $sformatf("%0d of %0d points missed, first %s", misses, RAMP_POINTS,
                                       first_miss));
    end_case(name);
  endtask

  function automatic bit outputs_cleared();
    return outputs === 13'd0;
  endfunction

  // RST_N low for three clocks from now, released 300 ns ahead of a rising edge
  task automatic pulse_reset();
    rst_n = 1'b0;
    #10;
    expect_true(outputs_cleared(), $sformatf(
                "as reset was asserted: code %0d eoc %b ovr %b unr %b", code, eoc, ovr, unr));
    repeat (3) begin
      @(negedge clk);
      expect_true(outputs_cleared(), $sformatf(
                  "while reset was held: code %0d eoc %b ovr %b unr %b", code, eoc, ovr, unr));
    end
    @(posedge clk);
    #(0.7 * PERIOD);
    rst_n = 1'b1;
    t_start = $realtime;
    start_is_reset = 1'b1;
  endtask

  initial begin
    // power-up in reset
    rst_n = 1'b0;
    vin = 0.5;
    #(2.3 * PERIOD);
    begin_case();
    expect_true(outputs_cleared(), $sformatf("code %0d eoc %b ovr %b unr %b", code, eoc, ovr, unr));
    end_case("reset_power_up");

    #(0.9 * PERIOD);
    rst_n = 1'b1;
    t_start = $realtime;
    start_is_reset = 1'b1;

    begin_case();
    convert(0.5, 1'b0);
    check_in_range(1'b1);
    end_case("first_conversion");

    // 64 counts
    run_ramp(1'b0, 0.0087, 0.031, "ramp_64");

    begin_case();
    convert(1.1, 1'b0);
    check_over_range();
    convert(1.6, 1'b0);
    check_over_range();
    end_case("ovr_64");

    begin_case();
    convert(-0.05, 1'b0);
    check_under_range();
    convert(-0.9, 1'b0);
    check_under_range();
    end_case("unr_64");

    // 1024 counts
    run_ramp(1'b1, 0.00213, 0.03171, "ramp_1024");

    begin_case();
    convert(1.1, 1'b1);
    check_over_range();
    end_case("ovr_1024");

    begin_case();
    convert(-0.05, 1'b1);
    check_under_range();
    end_case("unr_1024");

    // LEN raised in INT of a 64-count conversion
    begin_case();
    fork
      begin
        at_clock(AZ_CLOCKS + 20.3);
        len = 1'b1;
      end
    join_none
    convert(0.5, 1'b0);
    check_in_range(1'b0);
    convert(0.5, 1'b1);
    check_in_range(1'b0);
    end_case("len_rise_in_int");

    // LEN dropped in DE of a 1024-count conversion
    begin_case();
    fork
      begin
        at_clock(AZ_CLOCKS + 1024 + 100.3);
        len = 1'b0;
      end
    join_none
    convert(0.5, 1'b1);
    check_in_range(1'b0);
    convert(0.5, 1'b0);
    check_in_range(1'b0);
    end_case("len_fall_in_de");

    // LEN raised in AZ, after the clock that samples it
    begin_case();
    fork
      begin
        at_clock(5.3);
        len = 1'b1;
      end
    join_none
    convert(0.25, 1'b0);
    check_in_range(1'b0);
    convert(0.25, 1'b1);
    check_in_range(1'b0);
    end_case("len_rise_in_az");

    // reset in AZ, over an OVR result
    begin_case();
    convert(1.1, 1'b0);
    expect_true(r_code == 63 && r_ovr === 1'b1, {"setup: ", describe()});
    vin = 0.5;
    at_clock(AZ_CLOCKS / 2 + 0.3);
    pulse_reset();
    convert(0.75, 1'b0);
    check_in_range(1'b1);
    end_case("reset_in_az");

    // reset in INT, over an UNR result
    begin_case();
    convert(-0.05, 1'b0);
    expect_true(r_code == 0 && r_unr === 1'b1, {"setup: ", describe()});
    vin = 0.5;
    at_clock(AZ_CLOCKS + 20.3);
    pulse_reset();
    convert(0.25, 1'b0);
    check_in_range(1'b1);
    end_case("reset_in_int");

    // reset in DE, over an OVR result
    begin_case();
    convert(1.1, 1'b0);
    expect_true(r_code == 63 && r_ovr === 1'b1, {"setup: ", describe()});
    vin = 0.75;
    at_clock(AZ_CLOCKS + 64 + 20.3);
    pulse_reset();
    convert(0.5, 1'b0);
    check_in_range(1'b1);
    end_case("reset_in_de");

    // reset in DONE, while EOC is high
    begin_case();
    convert(0.75, 1'b0);
    expect_true(r_code > 0 && eoc === 1'b1, {"setup: ", describe()});
    pulse_reset();
    convert(0.25, 1'b0);
    check_in_range(1'b1);
    end_case("reset_in_done");

    // reset in INT of a 1024-count conversion, with LEN held high through it
    begin_case();
    convert(0.3, 1'b1);
    check_in_range(1'b0);
    vin = 0.3;
    at_clock(AZ_CLOCKS + 500.3);
    pulse_reset();
    convert(0.3, 1'b1);
    check_in_range(1'b1);
    end_case("reset_in_int_1024");

    // whole-run monitors
    begin_case();
    expect_true(eoc_pulses > 0, "no EOC pulse");
    expect_true(eoc_width_errors == 0, $sformatf("%0d of %0d EOC pulses not one clock, one of %0.1f ns",
                                                 eoc_width_errors, eoc_pulses, bad_eoc_width));
    end_case("eoc_one_clock");

    begin_case();
    expect_true(result_errors == 0, $sformatf("%0d changes, last: %s", result_errors,
                                              result_error_detail));
    end_case("code_stable_at_eoc");

    begin_case();
    expect_true(unknown_count == 0, $sformatf("%0d clock edges with an unknown output",
                                              unknown_count));
    end_case("outputs_known");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
