`timescale 1ns/1ps

// model bench: retention current, a checkerboard held at the yield rail, and the 4 kB DRV
module model_tb #(
  parameter real    VDD_VOLTS   = 1.2,
  parameter real    VRET_VOLTS  = 0.55,
  parameter real    YIELD_VOLTS = 0.50,
  parameter integer YIELD_BITS  = 32768,
  parameter real    TEMP        = 27.0,
  parameter real    T_CLK_Q     = 6.0,
  parameter real    DRV_MEAN    = 0.1,
  parameter real    DRV_SIGMA   = 0.01,
  parameter real    DRV_SIGMA_BOUND = 0.011,
  parameter integer SEED        = 1,
  parameter real    LEAK_IS     = 6e-5,
  parameter real    LEAK_LAMBDA = 0.03,
  parameter real    LEAK_VB     = 0.4,
  parameter real    LEAK_IG     = 3e-14,
  parameter real    LEAK_VG     = 0.2,
  parameter real    TERM_V_LOW  = 0.50,
  parameter real    TERM_V_HIGH = 0.60,
  parameter real    COL_I_LOW   = 0.0,
  parameter real    COL_I_HIGH  = 0.0,
  parameter real    HA_I_LOW    = 0.0,
  parameter real    HA_I_HIGH   = 0.0,
  parameter real    HR_I_LOW    = 0.0,
  parameter real    HR_I_HIGH   = 0.0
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
    .T_CLK_Q(T_CLK_Q), .TEMP(TEMP), .DRV_MEAN(DRV_MEAN), .DRV_SIGMA(DRV_SIGMA), .SEED(SEED),
    .LEAK_IS(LEAK_IS), .LEAK_LAMBDA(LEAK_LAMBDA), .LEAK_VB(LEAK_VB), .LEAK_IG(LEAK_IG), .LEAK_VG(LEAK_VG),
    .TERM_V_LOW(TERM_V_LOW), .TERM_V_HIGH(TERM_V_HIGH), .COL_I_LOW(COL_I_LOW), .COL_I_HIGH(COL_I_HIGH),
    .HA_I_LOW(HA_I_LOW), .HA_I_HIGH(HA_I_HIGH), .HR_I_LOW(HR_I_LOW), .HR_I_HIGH(HR_I_HIGH)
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
    if (!dut.leak_valid)
      $fatal(1, "the retention rail %.3f V or %.1f C lies outside the leakage law's range", VRET_VOLTS, TEMP);
    $display("leak_model_na = %.6g", dut.i_vret * 1e9);
    $display("array_model_na = %.6g", dut.i_array * 1e9);
    $display("columns_model_na = %.6g", dut.columns_current(VRET_VOLTS) * 1e9);
    $display("headers_model_na = %.6g", dut.headers_current(VRET_VOLTS) * 1e9);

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
    $display("drv_4kb_mv = %.2f", dut.drv_quantile(YIELD_BITS, DRV_SIGMA_BOUND) * 1e3);
    $display("drv_4kb_margin_mv = %.2f", (YIELD_VOLTS - dut.drv_quantile(YIELD_BITS, DRV_SIGMA_BOUND)) * 1e3);
    $finish;
  end

endmodule
