// Reset test of umbic_ctrl: counts unknown output bits during and after reset
`timescale 1ns/1ps
module umbic_ctrl_reset_tb;
  logic clk = 1'b0;
  logic rst_n;
  logic len;
  logic comp;
  logic s_in, s_ref, s_cm, azn, azx, oos, strobe, eoc, ovr, unr;
  logic [9:0] code;
  integer unknowns = 0;
  integer samples = 0;

  umbic_ctrl dut (.clk, .rst_n, .len, .comp, .s_in, .s_ref, .s_cm, .azn, .azx, .oos, .strobe,
                  .code, .eoc, .ovr, .unr);

  always #500 clk = ~clk;

  task automatic sample_outputs();
    logic [19:0] outputs;
    outputs = {s_in, s_ref, s_cm, azn, azx, oos, strobe, code, eoc, ovr, unr};
    for (int i = 0; i < 20; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    samples++;
  endtask

  initial begin
    // power-up with unknown inputs, then reset
    rst_n = 1'bx;
    len = 1'bx;
    comp = 1'bx;
    #1200;
    rst_n = 1'b0;
    #10;
    repeat (4) begin
      sample_outputs();
      #250;
    end
    len = 1'b0;
    comp = 1'b0;
    #2300 rst_n = 1'b1;
    repeat (20) begin
      @(negedge clk) sample_outputs();
    end

    // reset again in the middle of integration
    repeat (40) @(posedge clk);
    #130 rst_n = 1'b0;
    #10 sample_outputs();
    #2000 rst_n = 1'b1;
    repeat (10) begin
      @(negedge clk) sample_outputs();
    end

    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end
endmodule
