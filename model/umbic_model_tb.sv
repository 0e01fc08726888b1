`timescale 1ns / 1ps

// Conversions of umbic_model for the model bench. +vsig=A,B,C converts each input once in the
// 64-count mode (with +long in the 1024-count mode) and prints its code; +ramp locates every code
// transition of the 1024-count mode and prints INL and DNL, and +csv=FILE writes the transfer there.

`ifndef MODEL_PARAMS
`define MODEL_PARAMS
`endif

module umbic_model_tb;

  localparam real LSB = 1.0e-3;
  localparam int LAST = 1023;

  // The search closes each transition to 1/64 LSB. Every transition is located, so the
  // largest INL and DNL are read from every code, whatever their shape.
  localparam real RESOLUTION = LSB / 64.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic len = 1'b0;
  real vin = 0.0;
  logic [9:0] code;
  logic eoc, ovr, unr, comp;
  int conversions = 0;

  umbic_model #(`MODEL_PARAMS) dut (.*);

  // 1 MHz clock
  always #500 clk = ~clk;

  // One conversion of v. The input is set while the controller is in DONE or in reset, so it
  // holds through the next whole conversion.
  task automatic convert(input real v, output int result, output logic over, output logic under);
    vin = v;
    @(posedge eoc);
    @(negedge clk);
    result = code;
    over = ovr;
    under = unr;
    conversions++;
  endtask

  real transition[1:LAST];

  task automatic ramp();
    int result, known_hi, fd;
    logic over, under;
    real lo, hi, mid, slope, inl, dnl, inl_worst, dnl_worst;
    int inl_code, dnl_code;
    string csv;

    // below VCM the code is 0 with UNR
    lo = -0.5 * LSB;
    convert(lo, result, over, under);
    if (result != 0) begin
      $display("error: code %0d at %g V, below the first transition", result, lo);
      $finish;
    end

    // lo always reads below code k; hi, once found, reads k or more
    hi = lo;
    known_hi = 0;
    for (int k = 1; k <= LAST; k++) begin
      if (known_hi < k) begin
        hi = lo + 1.5 * LSB;
        convert(hi, known_hi, over, under);
        while (known_hi < k) begin
          lo = hi;
          hi = hi + LSB;
          convert(hi, known_hi, over, under);
        end
      end

      while (hi - lo > RESOLUTION) begin
        mid = 0.5 * (lo + hi);
        convert(mid, result, over, under);
        if (result >= k) begin
          hi = mid;
          known_hi = result;
        end else lo = mid;
      end
      transition[k] = 0.5 * (lo + hi);

      // A skipped code leaves hi above the next transition too, so the next search starts there.
      if (known_hi == k) lo = hi;
    end

    // end-point line through the first and last transitions
    slope = (transition[LAST] - transition[1]) / (LAST - 1);
    inl_worst = 0.0;
    dnl_worst = 0.0;
    inl_code = 1;
    dnl_code = 1;
    fd = 0;
    if ($value$plusargs("csv=%s", csv)) begin
      fd = $fopen(csv, "w");
      $fdisplay(fd, "code,transition_mv,ideal_mv,inl_lsb,dnl_lsb");
    end
    for (int k = 1; k <= LAST; k++) begin
      inl = (transition[k] - transition[1] - (k - 1) * slope) / slope;
      dnl = (k < LAST) ? (transition[k+1] - transition[k]) / slope - 1.0 : 0.0;
      if ((inl < 0.0 ? -inl : inl) > (inl_worst < 0.0 ? -inl_worst : inl_worst)) begin
        inl_worst = inl;
        inl_code = k;
      end
      if (k < LAST && (dnl < 0.0 ? -dnl : dnl) > (dnl_worst < 0.0 ? -dnl_worst : dnl_worst)) begin
        dnl_worst = dnl;
        dnl_code = k;
      end
      if (fd != 0)
        $fdisplay(fd, "%0d,%.5f,%.5f,%.5f,%.5f", k, transition[k] * 1.0e3, (k - 0.5), inl, dnl);
    end
    if (fd != 0) $fclose(fd);

    $display("conversions = %0d", conversions);
    $display("inl_code = %0d", inl_code);
    $display("inl_signed_lsb = %.5f", inl_worst);
    $display("dnl_code = %0d", dnl_code);
    $display("dnl_signed_lsb = %.5f", dnl_worst);
    $display("first_transition_mv = %.5f", transition[1] * 1.0e3);
    $display("last_transition_mv = %.5f", transition[LAST] * 1.0e3);
  endtask

  task automatic agree(input string list);
    real v;
    string part;
    int result, start;
    logic over, under;
    real counts;
    counts = len ? 1024.0 : 64.0;
    start = 0;
    for (int i = 0; i <= list.len(); i++) begin
      if (i == list.len() || list[i] == ",") begin
        part = list.substr(start, i - 1);
        v = part.atoreal();
        convert(v, result, over, under);
        $display("model vsig = %g code = %0d ovr = %0d unr = %0d", v, result, over, under);

        // where the comparator's input crossed, interpolated between the last two strobes, against
        // a rounding converter, as the conversion decks print it
        $display("model vsig = %g xfer = %.4f", v,
                 result - dut.margin / (dut.margin - dut.margin_before) - (counts * v / 1.024 - 0.5));
        start = i + 1;
      end
    end
  endtask

  initial begin
    string list;
    if ($test$plusargs("ramp") || $test$plusargs("long")) len = 1'b1;
    #2250 rst_n = 1'b1;
    if ($value$plusargs("vsig=%s", list)) agree(list);
    if ($test$plusargs("ramp")) ramp();
    $finish;
  end

endmodule
