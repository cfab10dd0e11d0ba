`timescale 1ns/1ps

// prints the model's leakage law and yield functions at fixed points
module law_tb;

  logic CLK = 0, RST_N = 0, CE = 0, WE = 0, SLEEP = 0;
  logic [3:0] A = '0;
  logic [15:0] D = '0;
  wire [15:0] Q;
  wire READY;
  real VDD = 1.2, VDDL = 1.2, VRET = 0.55, VSS = 0.0;

  bailrail #(
    .DRV_MEAN(0.1), .DRV_SIGMA(0.01),
    .LEAK_IS(6e-5), .LEAK_LAMBDA(0.03), .LEAK_VB(0.4), .LEAK_IG(4e-14), .LEAK_VG(0.2),
    .TERM_V_LOW(0.5), .TERM_V_HIGH(0.6), .COL_I_LOW(5e-10), .COL_I_HIGH(8e-10),
    .HA_I_LOW(1.5e-10), .HA_I_HIGH(1.4e-10), .HR_I_LOW(1e-12), .HR_I_HIGH(-3e-12)
  ) dut (.*);

  initial begin
    $display("tail_0 = %.9g", $exp(dut.ln_upper_tail(0.0)));
    $display("tail_3 = %.9g", $exp(dut.ln_upper_tail(3.0)));
    $display("tail_6 = %.9g", $exp(dut.ln_upper_tail(6.0)));
    $display("tail_minus_1 = %.9g", $exp(dut.ln_upper_tail(-1.0)));
    $display("ln_tail_40 = %.9g", dut.ln_upper_tail(40.0));
    $display("quantile_4kb = %.9g", dut.upper_tail_quantile(1.0 / 32768));
    $display("quantile_1e3 = %.9g", dut.upper_tail_quantile(1e-3));
    $display("drv_4kb = %.9g", dut.drv_quantile(32768, 0.02));
    $display("cell_055_85 = %.9g", dut.cell_leakage(0.55, 85.0));
    $display("cell_045_m20 = %.9g", dut.cell_leakage(0.45, -20.0));
    $display("array_055_27 = %.9g", dut.array_leakage(0.55, 27.0));
    $display("columns_055 = %.9g", dut.columns_current(0.55));
    $display("columns_065 = %.9g", dut.columns_current(0.65));
    $display("headers_055 = %.9g", dut.headers_current(0.55));
    $display("vret_055_27 = %.9g", dut.vret_current(0.55, 27.0));
    $display("range_055_27 = %0d", dut.in_fitted_range(0.55, 27.0));
    $display("range_120_27 = %0d", dut.in_fitted_range(1.2, 27.0));
    $display("range_055_100 = %0d", dut.in_fitted_range(0.55, 100.0));
    $display("range_040_27 = %0d", dut.in_fitted_range(0.40, 27.0));
    $display("range_055_m40 = %0d", dut.in_fitted_range(0.55, -40.0));
    $finish;
  end

endmodule
