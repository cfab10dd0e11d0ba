// The always-on part of the controller, on VDDL. The edge that takes SLEEP=1 puts the array into
// retention and switches the gated controller and the periphery off at once. Waking takes two
// edges: the first turns the headers back on (PON), the second releases the clamps and the
// isolation and raises READY. While AWAKE is low the gated controller's WLEN, WDEN and PRE_N are
// held at 0, so no wordline or write driver can open and the bitlines sit on the array rail.

module bailrail_wake (
  input  logic CLK, RST_N, SLEEP,
  input  logic WLR,
  input  logic WLEN_RAW, WDEN_RAW, PRE_N_RAW,
  output logic WLEN, WDEN, PRE_N,
  output logic AWAKE, PRIME, READY,
  output logic CLAMP, ISO, RET, PON);

  logic latch_en, sleep_l, hdr_on;

  // sleep latch, opens with the gated controller's input latches
  assign latch_en = !CLK && !WLR && !WDEN;

  always_latch
    if (latch_en)
      sleep_l <= SLEEP;

  // sleep and wake
  // The replica's latch loses its state while VDDP is off, so PRIME fires it once after the wake,
  // before the first cycle, to bring DONE back in step with the reset toggle.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      AWAKE  <= 1'b0;
      hdr_on <= 1'b0;
      PRIME  <= 1'b0;
    end else if (sleep_l) begin
      PRIME  <= 1'b0;
      AWAKE  <= 1'b0;
      hdr_on <= 1'b0;
    end else if (!hdr_on) begin
      hdr_on <= 1'b1;
      PRIME  <= 1'b0;
    end else begin
      AWAKE  <= 1'b1;
      PRIME  <= !AWAKE;
    end

  // isolation of the gated controller
  always_comb begin
    WLEN  = WLEN_RAW && AWAKE;
    WDEN  = WDEN_RAW && AWAKE;
    PRE_N = PRE_N_RAW && AWAKE;
    READY = AWAKE && !sleep_l;
  end

  assign RET   = !hdr_on;
  assign PON   = hdr_on;
  assign CLAMP = !AWAKE;
  assign ISO   = !AWAKE;

endmodule
