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
    .LEAK_IS(6e-5), .LEAK_LAMBDA(0.03), .LEAK_VB(0.4), .LEAK_IG(4e-14), .LEAK_VG(0.2)
  ) dut (.*);

  initial begin
    $display("tail_0 = %.9g", $exp(dut.ln_upper_tail(0.0)));
    $display("tail_3 = %.9g", $exp(dut.ln_upper_tail(3.0)));
    $display("tail_6 = %.9g", $exp(dut.ln_upper_tail(6.0)));
    $display("tail_minus_1 = %.9g", $exp(dut.ln_upper_tail(-1.0)));
    $display("ln_tail_40 = %.9g", dut.ln_upper_tail(40.0));
    $display("yield_z4 = %.9g", dut.retention_yield(32768, 0.14));
    $display("yield_z7 = %.9g", dut.retention_yield(32768, 0.17));
    $display("log10_fails_z3 = %.9g", dut.log10_failing_bits(1e6, 32768, 0.13));
    $display("cell_055_85 = %.9g", dut.cell_leakage(0.55, 85.0));
    $display("cell_045_m20 = %.9g", dut.cell_leakage(0.45, -20.0));
    $display("array_055_27 = %.9g", dut.array_leakage(0.55, 27.0));
    $finish;
  end

endmodule
