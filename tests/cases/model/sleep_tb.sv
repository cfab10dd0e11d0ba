`timescale 1ns/1ps

// reset, wake, one write and one read, and a return to retention, printed as they happen
module sleep_tb;

  logic CLK = 0, RST_N = 0, CE = 0, WE = 0, SLEEP = 0;
  logic [3:0] A = '0;
  logic [15:0] D = '0;
  wire [15:0] Q;
  wire READY;
  real VDD = 1.2, VDDL = 1.2, VRET = 0.55, VSS = 0.0;

  bailrail #(.T_CLK_Q(4.0), .DRV_MEAN(0.1), .DRV_SIGMA(0.01)) dut (.*);

  task automatic show(input string name, input logic [15:0] value);
    if ($isunknown(value))
      $display("%s = -1", name);
    else
      $display("%s = %0d", name, value);
  endtask

  always #5 CLK = !CLK;

  initial begin
    #12 RST_N = 1;
    show("reset_ready", READY);
    show("reset_q", Q);

    @(posedge CLK) #1;
    show("wake1_ready", READY);
    @(posedge CLK) #1;
    show("wake2_ready", READY);
    show("wake2_q", Q);
    $display("awake_i_array = %.6g", dut.i_array);
    $display("awake_i_vret = %.6g", dut.i_vret);
    $display("awake_leak_valid = %0d", dut.leak_valid);

    CE = 1; WE = 1; A = 3; D = 16'h1234;
    @(posedge CLK) #1;
    WE = 0;
    @(posedge CLK);
    #1 CE = 0;
    #2.5 show("read_early_q", Q);
    #1 show("read_q", Q);

    SLEEP = 1;
    #2 show("sleep_set_ready", READY);
    @(posedge CLK) #1;
    show("sleep_q", Q);
    $display("sleep_rail_mv = %.1f", dut.rail * 1e3);
    $display("sleep_leak_valid = %0d", dut.leak_valid);
    $display("sleep_i_vret_na = %.6g", dut.i_vret * 1e9);
    $finish;
  end

endmodule
