`timescale 1ns/1ps

// model bench: retention leakage, a checkerboard held at the yield rail, and the 4 kB projection
module model_tb #(
  parameter real    VDD_VOLTS   = 1.2,
  parameter real    VRET_VOLTS  = 0.55,
  parameter real    YIELD_VOLTS = 0.53,
  parameter integer YIELD_BITS  = 32768,
  parameter real    TEMP        = 27.0,
  parameter real    DRV_MEAN    = 0.1,
  parameter real    DRV_SIGMA   = 0.01,
  parameter integer SEED        = 1,
  parameter real    LEAK_IS     = 6e-5,
  parameter real    LEAK_LAMBDA = 0.03,
  parameter real    LEAK_VB     = 0.4,
  parameter real    LEAK_IG     = 3e-14,
  parameter real    LEAK_VG     = 0.2
);

  logic CLK = 0, RST_N = 0, CE = 0, WE = 0, SLEEP = 0;
  logic [3:0] A = '0;
  logic [15:0] D = '0;
  wire [15:0] Q;
  wire READY;
  real VDD, VDDL, VRET, VSS;

  integer errors = 0;
  integer checked = 0;
  logic [15:0] expected;

  bailrail #(
    .TEMP(TEMP), .DRV_MEAN(DRV_MEAN), .DRV_SIGMA(DRV_SIGMA), .SEED(SEED),
    .LEAK_IS(LEAK_IS), .LEAK_LAMBDA(LEAK_LAMBDA), .LEAK_VB(LEAK_VB), .LEAK_IG(LEAK_IG), .LEAK_VG(LEAK_VG)
  ) dut (.*);

  function automatic logic [15:0] checkerboard(input integer row);
    return row % 2 ? 16'haaaa : 16'h5555;
  endfunction

  task automatic edge_then(input logic ce, input logic we, input logic sleep, input integer row);
    @(posedge CLK);
    #1;
    CE = ce;
    WE = we;
    SLEEP = sleep;
    A = row;
    D = checkerboard(row);
  endtask

  always #5 CLK = !CLK;

  initial begin
    VDD = VDD_VOLTS;
    VDDL = VDD_VOLTS;
    VRET = VRET_VOLTS;
    VSS = 0.0;

    // reset leaves the macro in retention
    #12 RST_N = 1;
    #1;
    $display("leak_model_na = %.6g", dut.i_array * 1e9);

    // wake, write the checkerboard
    edge_then(0, 0, 0, 0);
    repeat (2) edge_then(0, 0, 0, 0);
    for (int row = 0; row < 16; row++)
      edge_then(1, 1, 0, row);

    // hold at the yield rail
    edge_then(0, 0, 1, 0);
    @(posedge CLK);
    wait (!READY);
    VRET = YIELD_VOLTS;
    #1000;
    VRET = VRET_VOLTS;

    // wake and read back
    edge_then(0, 0, 0, 0);
    repeat (2) edge_then(0, 0, 0, 0);
    for (int row = 0; row < 16; row++) begin
      edge_then(1, 0, 0, row);
      @(posedge CLK);
      #(dut.T_CLK_Q + 0.5);
      expected = checkerboard(row);
      for (int bit_index = 0; bit_index < 16; bit_index++) begin
        checked++;
        if (Q[bit_index] !== expected[bit_index])
          errors++;
      end
    end

    $display("bits_checked = %0d", checked);
    $display("bits_lost = %0d", errors);
    $display("yield_rail_mv = %.1f", YIELD_VOLTS * 1e3);
    $display("drv_margin_sigma = %.3f", (YIELD_VOLTS - DRV_MEAN) / DRV_SIGMA);
    $display("yield_4kb_pct = %.6f", 100.0 * dut.retention_yield(YIELD_BITS, YIELD_VOLTS));
    $display("fail_bits_per_million_log10 = %.2f", dut.log10_failing_bits(1e6, YIELD_BITS, YIELD_VOLTS));
    $display("fail_bits_per_million = %.3e", 10.0 ** dut.log10_failing_bits(1e6, YIELD_BITS, YIELD_VOLTS));
    $finish;
  end

endmodule
