// Both parts of the controller, wired as in the macro, for the logic benches and the OpenROAD flow

module bailrail_controller (
  input  wire        CLK, RST_N, CE, WE, SLEEP,
  input  wire [3:0]  A,
  input  wire [15:0] D,
  input  wire        DONE, WLR,
  output wire [3:0]  AL,
  output wire [15:0] DL, DLN,
  output wire        WLEN, WDEN, SAE, SAER, PRE_N, RTOG, RTOGN,
  output wire        READY, CLAMP, ISO, RET, PON);

  wire AWAKE, PRIME, WLEN_RAW, WDEN_RAW, PRE_N_RAW;

  bailrail_wake wake (
    .CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .WLR(WLR),
    .WLEN_RAW(WLEN_RAW), .WDEN_RAW(WDEN_RAW), .PRE_N_RAW(PRE_N_RAW),
    .WLEN(WLEN), .WDEN(WDEN), .PRE_N(PRE_N),
    .AWAKE(AWAKE), .PRIME(PRIME), .READY(READY),
    .CLAMP(CLAMP), .ISO(ISO), .RET(RET), .PON(PON));

  bailrail_ctrl ctrl (
    .CLK(CLK), .CE(CE), .WE(WE), .A(A), .D(D), .DONE(DONE), .WLR(WLR),
    .AWAKE(AWAKE), .PRIME(PRIME), .READY(READY),
    .AL(AL), .DL(DL), .DLN(DLN),
    .WLEN(WLEN_RAW), .WDEN(WDEN_RAW), .SAE(SAE), .SAER(SAER), .PRE_N(PRE_N_RAW),
    .RTOG(RTOG), .RTOGN(RTOGN));

endmodule
