// Every input of the macro is taken by a latch that is open while CLK is low and the last access
// has ended, and a cycle is taken at a rising edge where CE and READY are both high. WLEN and WDEN
// gate the high phase, the sense amplifiers fire at the falling edge, and precharge returns once the
// replica amplifier has answered the toggle on RTOG and its wordline has fallen. The edge that takes
// SLEEP=1 puts the array into retention at once. Waking takes two edges, the first turning the
// headers back on and the second releasing the clamps and raising READY.

module bailrail_ctrl (
  input  logic CLK, RST_N, CE, WE, SLEEP,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic DONE,
  input  logic WLR,
  output logic [3:0]  AL,
  output logic [15:0] DL, DLN,
  output logic WLEN, WDEN, SAE, SAER, PRE_N, RTOG, RTOGN,
  output logic CLAMP, ISO, RET, PON, READY);

  logic latch_en, take, done_ok;
  logic ce_l, we_l, sleep_l, awake_l, prime;
  logic act, act_rd, rtog, awake, hdr_on;

  // input latches
  // They stay shut after the falling edge until WDEN and the replica wordline are down, so a new
  // address or data word can't reach a row that is still open.
  assign latch_en = !CLK && !WLR && !WDEN;

  always_latch
    if (latch_en) begin
      ce_l    <= CE;
      we_l    <= WE;
      sleep_l <= SLEEP;
      awake_l <= awake;
      AL      <= A;
      DL      <= D;
    end

  assign DLN = ~DL;

  // clock gates
  // A cycle also needs the latched copy of awake, so the edge that raises awake (inside its own
  // high phase) takes no cycle even with CE held high.
  always_comb begin
    READY = awake && !sleep_l;
    take  = ce_l && READY && awake_l;
    WLEN  = CLK && take;
    WDEN  = CLK && take && we_l;
  end

  // cycle state
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      act    <= 1'b0;
      act_rd <= 1'b0;
      rtog   <= 1'b0;
    end else begin
      act    <= take;
      act_rd <= take && !we_l;
      if (take)
        rtog <= !rtog;
    end

  // sense and precharge
  always_comb begin
    SAE     = !CLK && act_rd;
    SAER    = !CLK && (act || prime);
    RTOG    = rtog;
    RTOGN   = !rtog;
    done_ok = (DONE == rtog) && !WLR;
    PRE_N   = WLEN || (act && !done_ok);
  end

  // sleep and wake
  // The replica's latch loses its state while VDDP is off, so prime fires it once after the wake,
  // before the first cycle, to bring DONE back in step with rtog.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      awake  <= 1'b0;
      hdr_on <= 1'b0;
      prime  <= 1'b0;
    end else if (sleep_l) begin
      prime  <= 1'b0;
      awake  <= 1'b0;
      hdr_on <= 1'b0;
    end else if (!hdr_on) begin
      hdr_on <= 1'b1;
      prime  <= 1'b0;
    end else begin
      awake  <= 1'b1;
      prime  <= !awake;
    end

  assign RET   = !hdr_on;
  assign PON   = hdr_on;
  assign CLAMP = !awake;
  assign ISO   = !awake;

endmodule
