// The gated part of the controller, on the switched rail VDDC. Every input of the macro is taken by
// a latch that is open while CLK is low and the last access has ended, and a cycle is taken at a
// rising edge where CE and READY are both high. WLEN and WDEN gate the high phase, and the sense
// amplifiers fire at the falling edge with the replica amplifier. Once the replica has answered the
// toggle on RTOG and its wordline has fallen, the strobes end and precharge returns. Its flops are
// held in reset until AWAKE, since they lose their state with the rail.

module bailrail_ctrl (
  input  logic CLK, CE, WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic DONE,
  input  logic WLR,
  input  logic AWAKE, PRIME, READY,
  output logic [3:0]  AL,
  output logic [15:0] DL, DLN,
  output logic WLEN, WDEN, SAE, SAER, PRE_N, RTOG, RTOGN);

  logic latch_en, take, done_ok, sae_en, saer_en;
  logic ce_l, we_l, awake_fall;
  logic act, act_rd, rtog;

  // input latches
  // They stay shut after the falling edge until WDEN and the replica wordline are down, so a new
  // address or data word can't reach a row that is still open.
  assign latch_en = !CLK && !WLR && !WDEN;

  always_latch
    if (latch_en) begin
      ce_l <= CE;
      we_l <= WE;
      AL   <= A;
      DL   <= D;
    end

  assign DLN = ~DL;

  // AWAKE at the falling edge
  // A cycle also needs AWAKE from the falling edge before, so the edge that raises AWAKE (inside its
  // own high phase) takes no cycle even with CE held high. We take it with a flop on the falling
  // edge rather than with the input latches, which close at the very edge that moves AWAKE.
  always_ff @(negedge CLK or negedge AWAKE)
    if (!AWAKE)
      awake_fall <= 1'b0;
    else
      awake_fall <= 1'b1;

  // clock gates
  always_comb begin
    take = ce_l && READY && awake_fall;
    WLEN = CLK && take;
    WDEN = CLK && take && we_l;
  end

  // cycle state
  always_ff @(posedge CLK or negedge AWAKE)
    if (!AWAKE) begin
      act    <= 1'b0;
      act_rd <= 1'b0;
      rtog   <= 1'b0;
    end else begin
      act    <= take;
      act_rd <= take && !we_l;
      if (take && !we_l)
        rtog <= !rtog;
    end

  // sense and precharge
  // Both strobes end once the replica has answered, with precharge, rather than at the next rising
  // edge, so the amplifiers restore well before the wordline driver draws on VDDP. The priming strobe
  // after a wake runs for the whole low phase instead, since DONE has no defined value before it.
  // A write fires neither strobe and leaves the toggle alone, so its precharge returns as soon as
  // the row is down; the replica and its strobe line would cost a read's charge for nothing.
  // Both strobes also wait for AWAKE. A reset pulls DONE low through the isolation at once, before
  // these flops clear, and the strobes would fire a runt pulse into the precharge.
  always_comb begin
    done_ok = (DONE == rtog) && !WLR;
    sae_en  = AWAKE && act_rd && !done_ok;
    saer_en = AWAKE && (PRIME || (act_rd && !done_ok));
    SAE     = !CLK && sae_en;
    SAER    = !CLK && saer_en;
    RTOG    = rtog;
    RTOGN   = !rtog;
    PRE_N   = WLEN || (act && !done_ok);
  end

endmodule
