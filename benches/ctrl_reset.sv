`timescale 1ns/1ps

// Reset test of the controller: every output must be known after two clock cycles in reset, and
// must stay known through the wake that follows. The same bench runs on the RTL and on the
// synthesised netlists.
module ctrl_reset;

  logic CLK = 1'b0, RST_N = 1'b0, CE = 1'b0, WE = 1'b0;
  logic SLEEP;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  logic DONE, WLR;

  wire [3:0]  AL;
  wire [15:0] DL, DLN;
  wire WLEN, WDEN, SAE, SAER, PRE_N, RTOG, RTOGN, READY, CLAMP, ISO, RET, PON;

  bailrail_controller dut (.*);

  // The periphery's answers while it is clamped and isolated, and a replica that follows RTOG
  always_comb begin
    WLR  = CLAMP === 1'b0 ? WLEN : 1'b0;
    DONE = ISO === 1'b0 ? RTOG : 1'b0;
  end

  always #5 CLK = !CLK;

  wire [62:0] outputs = {AL, DL, DLN, WLEN, WDEN, SAE, SAER, PRE_N, RTOG, RTOGN,
                         READY, CLAMP, ISO, RET, PON};
  logic [62:0] ever_unknown = '0;
  integer samples = 0;

  // Samples come a nanosecond before each edge and a nanosecond before each falling edge.
  task automatic sample;
    for (int i = 0; i < 63; i++)
      if ($isunknown(outputs[i]))
        ever_unknown[i] = 1'b1;
    samples++;
  endtask

  initial begin
    if (!$value$plusargs("sleep=%b", SLEEP))
      SLEEP = 1'b1;

    // reset from time zero with the clock running
    #24;
    repeat (4) begin
      sample();
      #5;
    end

    // release in the low phase, then the wake
    RST_N = 1'b1;
    SLEEP = 1'b0;
    repeat (10) begin
      sample();
      #5;
    end

    if (ever_unknown != '0)
      $display("unknown after reset (AL DL DLN WLEN WDEN SAE SAER PRE_N RTOG RTOGN READY CLAMP ISO RET PON): %b",
               ever_unknown);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
