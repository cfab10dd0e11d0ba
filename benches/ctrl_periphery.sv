`timescale 1ns/1ps

// Stand-in for the array, the periphery and the headers around the controller in the logic benches.
// It opens rows, writes and senses them and answers WLR and DONE as the replica row and amplifier
// do. It switches the rails from RET and PON through a copy of the headers' break-before-make, and
// it counts every hazard it sees, treating an unknown control as the worse of its two values.
module ctrl_periphery #(
  parameter real T_WORDLINE = 0.3,   // WLEN to the wordline and WLR, ns
  parameter real T_SENSE    = 0.6,   // SAE to Q and SAER to DONE
  parameter real T_RAIL_ON  = 2.0,   // PON to VDDP and VDDC settled
  parameter real T_RAIL_OFF = 1.0,   // PON low to the state on VDDP and VDDC lost
  parameter real T_GATE     = 0.2,   // header gate and its sense inverter
  parameter real T_WRITE    = 1.0,   // shortest overlap of wordline and write drivers that writes
  parameter real T_FLOAT    = 2.0    // longest time VDDA may float in a handover
) (
  input  logic [3:0]  AL,
  input  logic [15:0] DL, DLN,
  input  logic        WLEN, WDEN, SAE, SAER, PRE_N, RTOG, RTOGN,
  input  logic        CLAMP, ISO, RET, PON,
  output logic        WLR, DONE,
  output logic [15:0] Q,
  output logic        rail_on
);

  // Checks look a picosecond after the event, once the controller's own response has settled.
  localparam real SETTLE = 0.001;

  integer hazards = 0;
  logic   watching = 1'b0;

  logic [15:0] mem [16];
  logic [15:0] sensed;
  logic        replica;
  logic [15:0] bitlines;
  logic        bitlines_fresh;
  logic [3:0]  open_row;
  logic        writing;
  realtime     write_start;
  logic        wordline;

  task automatic hazard(input string what);
    if (watching) begin
      hazards++;
      if (hazards <= 40)
        $display("%t  periphery: %s", $realtime, what);
    end
  endtask

  initial begin
    for (int r = 0; r < 16; r++)
      mem[r] = 'x;
    sensed = 'x;
    replica = 'x;
    bitlines = 'x;
    bitlines_fresh = 1'b0;
    writing = 1'b0;
  end

  // rails
  // VDDP and VDDC follow PON through HP and HC, and short PON pulses never settle either rail.
  assign #(T_RAIL_ON, T_RAIL_OFF) rail_on = (PON === 1'b1);

  always @(negedge rail_on) begin
    sensed = 'x;
    replica = 'x;
  end

  // headers
  // ha_gate = NAND(!RET, hr_sense) and hr_gate = NAND(RET, ha_sense), as in the headers block.
  // A gate that is not surely high counts as on.
  logic ha_gate, hr_gate, ha_sense, hr_sense;
  assign #(T_GATE) ha_gate  = !(!RET && hr_sense);
  assign #(T_GATE) hr_gate  = !(RET && ha_sense);
  assign #(T_GATE) ha_sense = ha_gate;
  assign #(T_GATE) hr_sense = hr_gate;

  wire ha_on = (ha_gate !== 1'b1);
  wire hr_on = (hr_gate !== 1'b1);
  wire vdda_floats = (ha_gate === 1'b1) && (hr_gate === 1'b1);

  always @(ha_on, hr_on) begin
    #(SETTLE);
    if (ha_on && hr_on)
      hazard("HA and HR could be on together");
  end

  always @(posedge vdda_floats) begin
    #(T_FLOAT);
    if (vdda_floats)
      hazard("VDDA has floated longer than a handover");
  end

  // wordlines
  // The clamps hold every wordline and WLR low, and with VDDP off and no clamp nothing drives them.
  logic wordline_enable;
  assign #(T_WORDLINE) wordline_enable = WLEN;

  always_comb
    if (CLAMP === 1'b1)
      wordline = 1'b0;
    else if (CLAMP === 1'b0 && rail_on)
      wordline = wordline_enable;
    else
      wordline = 1'bx;

  assign WLR = wordline;

  always @(wordline) begin
    if (wordline === 1'bx)
      hazard("wordlines undriven or unknown");
    if (wordline !== 1'b0) begin
      if ($isunknown(AL))
        hazard("row opened on an unknown address");
      if (PRE_N !== 1'b1)
        hazard("row opened during precharge");
      if (!bitlines_fresh)
        hazard("row opened on bitlines not precharged since the last access");
      open_row = AL;
      bitlines = $isunknown(AL) ? 'x : mem[AL];
      bitlines_fresh = 1'b0;
    end
  end

  always @(AL) begin
    #(SETTLE);
    if (WLEN !== 1'b0 || wordline !== 1'b0)
      hazard($sformatf("address moved to %h under an open wordline", AL));
  end

  always @(WLEN) begin
    #(SETTLE);
    if (WLEN !== 1'b0 && CLAMP !== 1'b0)
      hazard("WLEN against the wordline clamps");
  end

  // precharge
  always @(PRE_N) begin
    #(SETTLE);
    if (PRE_N !== 1'b1 && wordline !== 1'b0)
      hazard("precharge under an open wordline");
    if (PRE_N !== 1'b1 && WDEN !== 1'b0)
      hazard("precharge against the write drivers");
  end

  // Half a nanosecond of precharge restores the bitlines.
  always begin
    wait (PRE_N === 1'b0);
    #0.5;
    if (PRE_N === 1'b0)
      bitlines_fresh = 1'b1;
    wait (PRE_N !== 1'b0);
  end

  // writes
  wire write_on = (wordline !== 1'b0) && (WDEN !== 1'b0);

  always @(WDEN) begin
    #(SETTLE);
    if (WDEN !== 1'b0) begin
      if (PRE_N !== 1'b1)
        hazard("write drivers on during precharge");
      if ($isunknown(DL) || DLN !== ~DL)
        hazard("write data unknown or DLN not the complement of DL");
    end
  end

  always @(DL) begin
    #(SETTLE);
    if (WDEN !== 1'b0)
      hazard("write data moved under the write drivers");
  end

  always @(write_on)
    if (write_on) begin
      writing = 1'b1;
      write_start = $realtime;
    end else if (writing) begin
      writing = 1'b0;
      if (!$isunknown(open_row))
        mem[open_row] = ($realtime - write_start >= T_WRITE && wordline !== 1'bx && WDEN !== 1'bx) ? DL : 'x;
      bitlines = 'x;
    end

  // sense amplifiers
  always @(SAE) begin
    if (SAE === 1'bx && CLAMP === 1'b0)
      hazard("SAE unknown while awake");
    if (SAE === 1'b1) begin
      if (PRE_N !== 1'b1)
        hazard("sense amplifiers fired during precharge");
      sensed <= #(T_SENSE) (rail_on && PRE_N === 1'b1 && !bitlines_fresh) ? bitlines : 'x;
    end
  end

  always @(SAER) begin
    if (SAER === 1'bx && CLAMP === 1'b0)
      hazard("SAER unknown while awake");
    if (SAER === 1'b1) begin
      if (RTOG === 1'bx || RTOGN !== !RTOG)
        hazard("replica fired on unknown or unequal RTOG and RTOGN");
      replica <= #(T_SENSE) rail_on ? RTOG : 1'bx;
    end
  end

  // outputs on VDD behind ISO
  always_comb begin
    Q    = ISO === 1'b1 ? '0 : ISO === 1'b0 ? sensed : 'x;
    DONE = ISO === 1'b1 ? 1'b0 : ISO === 1'b0 ? replica : 1'bx;
  end

endmodule
