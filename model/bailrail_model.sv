`timescale 1ns/1ps

// Real-number model of the bailrail macro, a 16x16 SRAM whose array drops onto VRET in retention.
// Cycles, sleep and wake follow the controller edge by edge, and a read drives Q T_CLK_Q after its edge.
// Every bit has its own data-retention voltage and loses its data while the array rail is below it.
// The retention current from VRET is the cells' leakage, from a law fitted to bitcell simulations,
// plus the column periphery's load less what HA and HR inject, each known at two rails.

module bailrail #(
  parameter real    T_CLK_Q     = 6.0,       // ns
  parameter real    TEMP        = 27.0,      // C

  // per-bit DRV, normal
  parameter real    DRV_MEAN    = 0.1,       // V
  parameter real    DRV_SIGMA   = 0.02,      // V
  parameter integer SEED        = 1,

  // one cell's leakage from its rail, fitted at tt
  parameter real    LEAK_IS     = 6.234e-5,  // A
  parameter real    LEAK_LAMBDA = 0.0288,
  parameter real    LEAK_VB     = 0.4036,    // V
  parameter real    LEAK_IG     = 3.467e-14, // A
  parameter real    LEAK_VG     = 0.1875,    // V

  // fitted range of the law
  parameter real    LEAK_V_MIN  = 0.45,      // V
  parameter real    LEAK_V_MAX  = 0.65,      // V
  parameter real    LEAK_T_MIN  = -20.0,     // C
  parameter real    LEAK_T_MAX  = 85.0,      // C

  // retention terms outside the array at two rails: column load, HA and HR injection
  parameter real    TERM_V_LOW  = 0.50,      // V
  parameter real    TERM_V_HIGH = 0.60,      // V
  parameter real    COL_I_LOW   = 5.9e-10,   // A
  parameter real    COL_I_HIGH  = 6.7e-10,   // A
  parameter real    HA_I_LOW    = 1.4e-10,   // A
  parameter real    HA_I_HIGH   = 1.5e-10,   // A
  parameter real    HR_I_LOW    = -3e-12,    // A
  parameter real    HR_I_HIGH   = -3.5e-12   // A
) (
  input  logic        CLK, RST_N, CE, WE, SLEEP,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  output logic        READY,
  input  real         VDD, VDDL, VRET, VSS
);

  localparam integer ROWS  = 16;
  localparam integer COLS  = 16;
  localparam integer BITS  = ROWS * COLS;
  // The dummy ring is two rows of COLS cells and two columns of ROWS + 2 cells, all on VDDA.
  localparam integer CELLS = BITS + 2 * COLS + 2 * (ROWS + 2);

  localparam real K_OVER_Q = 8.617333262e-5;  // V/K
  localparam real T_REF    = 300.15;          // K

  logic [COLS-1:0] mem [ROWS];
  real drv [BITS];

  real rail;
  real temp_c;
  real i_array;
  real i_vret;
  logic leak_valid;

  logic ce_l, we_l, sleep_l, awake_l;
  logic [3:0] a_l;
  logic [15:0] d_l;
  logic awake, hdr_on;

  // leakage law
  function automatic real thermal_voltage(input real celsius);
    return K_OVER_Q * (celsius + 273.15);
  endfunction

  function automatic real subthreshold_leakage(input real volts, input real celsius);
    real kelvin, vt;
    kelvin = celsius + 273.15;
    vt = thermal_voltage(celsius);
    return LEAK_IS * (kelvin / T_REF) ** 2 * $exp((LEAK_LAMBDA * volts - LEAK_VB) / vt)
           * (1.0 - $exp(-volts / vt));
  endfunction

  function automatic real tunnelling_leakage(input real volts);
    return LEAK_IG * $exp(volts / LEAK_VG);
  endfunction

  function automatic real cell_leakage(input real volts, input real celsius);
    return subthreshold_leakage(volts, celsius) + tunnelling_leakage(volts);
  endfunction

  function automatic real array_leakage(input real volts, input real celsius);
    return CELLS * cell_leakage(volts, celsius);
  endfunction

  function automatic logic in_fitted_range(input real volts, input real celsius);
    return volts >= LEAK_V_MIN && volts <= LEAK_V_MAX && celsius >= LEAK_T_MIN && celsius <= LEAK_T_MAX;
  endfunction

  // A term that keeps its sign is exponential in the rail, one that changes sign linear.
  function automatic real rail_term(input real low_amps, input real high_amps, input real volts);
    real share;
    share = (volts - TERM_V_LOW) / (TERM_V_HIGH - TERM_V_LOW);
    if (low_amps * high_amps > 0.0)
      return low_amps * (high_amps / low_amps) ** share;
    return low_amps + (high_amps - low_amps) * share;
  endfunction

  function automatic real columns_current(input real volts);
    return rail_term(COL_I_LOW, COL_I_HIGH, volts);
  endfunction

  function automatic real headers_current(input real volts);
    return rail_term(HA_I_LOW, HA_I_HIGH, volts) + rail_term(HR_I_LOW, HR_I_HIGH, volts);
  endfunction

  // current drawn from the VRET pin in retention
  function automatic real vret_current(input real volts, input real celsius);
    return array_leakage(volts, celsius) + columns_current(volts) - headers_current(volts);
  endfunction

  // retention yield
  // ln of the normal upper tail Q(z), kept in logs so that it does not underflow far out. The
  // Chebyshev fit of erfc is good to 1.2e-7 relative at any z >= 0 (Numerical Recipes, erfcc).
  function automatic real ln_upper_tail(input real z);
    real x, t, poly;
    if (z < 0.0)
      return $ln(1.0 - $exp(ln_upper_tail(-z)));
    x = z / $sqrt(2.0);
    t = 1.0 / (1.0 + 0.5 * x);
    poly = -1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (-0.18628806
           + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (-0.82215223
           + t * 0.17087277))))))));
    return $ln(0.5) + $ln(t) - x * x + poly;
  endfunction

  // z with Q(z) = p, by bisection on ln Q, for 0 < p < 0.5
  function automatic real upper_tail_quantile(input real p);
    real low, high, middle;
    low = 0.0;
    high = 40.0;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (ln_upper_tail(middle) > $ln(p))
        low = middle;
      else
        high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // DRV that one bit in 'bits' exceeds, with the given sigma
  function automatic real drv_quantile(input integer bits, input real sigma);
    return DRV_MEAN + upper_tail_quantile(1.0 / bits) * sigma;
  endfunction

  // per-bit DRV
  initial begin : draw
    integer seed;
    seed = SEED;
    for (int i = 0; i < BITS; i++)
      drv[i] = DRV_SIGMA > 0.0 ? $dist_normal(seed, $rtoi(DRV_MEAN * 1e6), $rtoi(DRV_SIGMA * 1e6)) * 1e-6
                               : DRV_MEAN;
    temp_c = TEMP;
    for (int r = 0; r < ROWS; r++)
      mem[r] = 'x;
  end

  // array rail and leakage
  always @* rail = (hdr_on ? VDD : VRET) - VSS;

  // The law holds only over its fitted rails and temperatures, so outside them (VDD while awake)
  // the leakage figures read -1 and leak_valid is low.
  always @(rail, temp_c, hdr_on) begin
    leak_valid = in_fitted_range(rail, temp_c);
    i_array = leak_valid ? array_leakage(rail, temp_c) : -1.0;
    i_vret = leak_valid && !hdr_on ? vret_current(rail, temp_c) : -1.0;
  end

  task automatic lose_weak_bits;
    for (int i = 0; i < BITS; i++)
      if (drv[i] > rail)
        mem[i / COLS][i % COLS] = 1'bx;
  endtask

  always @(rail)
    lose_weak_bits();

  // input latches
  always_latch
    if (!CLK) begin
      ce_l    <= CE;
      we_l    <= WE;
      sleep_l <= SLEEP;
      awake_l <= awake;
      a_l     <= A;
      d_l     <= D;
    end

  assign READY = awake && !sleep_l;

  // cycles
  always @(posedge CLK)
    if (RST_N && ce_l && READY && awake_l) begin
      if (we_l) begin
        mem[a_l] = d_l;
        lose_weak_bits();
      end else
        fork
          drive_q(mem[a_l]);
        join_none
    end

  // A read lands T_CLK_Q after its edge, unless a sleep or reset edge has isolated Q meanwhile.
  task automatic drive_q(input logic [15:0] word);
    #(T_CLK_Q);
    if (awake)
      Q <= word;
  endtask

  // sleep and wake
  // Q is low while isolated and undefined from the release until the first read.
  always @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      awake  <= 1'b0;
      hdr_on <= 1'b0;
    end else if (sleep_l) begin
      awake  <= 1'b0;
      hdr_on <= 1'b0;
    end else if (!hdr_on)
      hdr_on <= 1'b1;
    else
      awake <= 1'b1;

  always @(awake)
    Q <= awake ? 'x : '0;

endmodule
