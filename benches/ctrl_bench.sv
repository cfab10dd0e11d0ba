`timescale 1ns/1ps

// Self-checking testbench of the controller, with the array, periphery and headers in
// ctrl_periphery and the real-number model of the macro running beside it as the reference
module ctrl_bench;

  localparam real SETTLE = 0.001;

  logic CLK = 1'b0, RST_N = 1'b0, CE = 1'b0, WE = 1'b0, SLEEP = 1'b1;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;

  wire [3:0]  AL;
  wire [15:0] DL, DLN, Q, model_q;
  wire WLEN, WDEN, SAE, SAER, PRE_N, RTOG, RTOGN, READY, CLAMP, ISO, RET, PON;
  wire WLR, DONE, rail_on, model_ready;

  real reset_offsets [3] = '{2.0, 5.3, 8.0};

  integer failures = 0;
  integer checks = 0;
  integer reads_compared = 0;
  integer writes_taken = 0;
  logic   checking = 1'b0;

  // controller, periphery and model
  bailrail_controller dut (.*);

  ctrl_periphery periphery (.*);

  real VDD = 1.2, VDDL = 1.2, VRET = 0.55, VSS = 0.0;
  bailrail model (.CLK, .RST_N, .CE, .WE, .SLEEP, .A, .D, .Q(model_q), .READY(model_ready),
                  .VDD, .VDDL, .VRET, .VSS);

  task automatic fail(input string what);
    failures++;
    if (failures <= 60)
      $display("%t  FAIL %s", $realtime, what);
  endtask

  task automatic expect_that(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1)
      fail(what);
  endtask

  // gated controller on VDDC
  // Its outputs are unknown while the rail is off and its state is lost. Its flops come back
  // reset, since AWAKE holds their reset low whenever the rail is off.
  always @(rail_on)
    if (rail_on !== 1'b1) begin
      force dut.AL = 'x;
      force dut.DL = 'x;
      force dut.DLN = 'x;
      force dut.WLEN_RAW = 1'bx;
      force dut.WDEN_RAW = 1'bx;
      force dut.PRE_N_RAW = 1'bx;
      force dut.SAE = 1'bx;
      force dut.SAER = 1'bx;
      force dut.RTOG = 1'bx;
      force dut.RTOGN = 1'bx;
      force dut.ctrl.ce_l = 1'bx;
      force dut.ctrl.we_l = 1'bx;
      force dut.ctrl.awake_fall = 1'bx;
      force dut.ctrl.AL = 'x;
      force dut.ctrl.DL = 'x;
      force dut.ctrl.act = 1'bx;
      force dut.ctrl.act_rd = 1'bx;
      force dut.ctrl.rtog = 1'bx;
    end else begin
      if (dut.AWAKE !== 1'b0)
        fail("VDDC came up with AWAKE not low");
      release dut.ctrl.ce_l;
      release dut.ctrl.we_l;
      release dut.ctrl.awake_fall;
      release dut.ctrl.AL;
      release dut.ctrl.DL;
      release dut.ctrl.act;
      release dut.ctrl.act_rd;
      release dut.ctrl.rtog;
      if (dut.AWAKE === 1'b0) begin
        dut.ctrl.awake_fall = 1'b0;
        dut.ctrl.act = 1'b0;
        dut.ctrl.act_rd = 1'b0;
        dut.ctrl.rtog = 1'b0;
      end
      release dut.AL;
      release dut.DL;
      release dut.DLN;
      release dut.WLEN_RAW;
      release dut.WDEN_RAW;
      release dut.PRE_N_RAW;
      release dut.SAE;
      release dut.SAER;
      release dut.RTOG;
      release dut.RTOGN;
    end

  // edges and cycles taken
  realtime last_rise = -100.0, last_take = -100.0, last_ret_move = -100.0;
  realtime last_reset = -100.0;
  integer  edges = 0;
  logic    model_took, pon_at_last_edge;

  always @(posedge CLK) begin
    pon_at_last_edge = PON;
    last_rise = $realtime;
    edges++;
    model_took = RST_N && model.ce_l && model.READY && model.awake_l;
    if (model_took && model.we_l)
      writes_taken++;
  end

  always @(posedge WLEN)
    last_take = $realtime;

  always @(negedge RST_N)
    last_reset = $realtime;

  // sequence outputs
  // Every one of them is known once reset has been applied, RET and PON are complements that
  // move only at a rising edge or in reset, and nothing reaches the array while it is asleep.
  wire [7:0] sequence_outputs = {WLEN, WDEN, PRE_N, READY, CLAMP, ISO, RET, PON};

  always @(sequence_outputs, RST_N) begin
    #(SETTLE);
    if (checking) begin
      expect_that(!$isunknown(sequence_outputs),
                  $sformatf("unknown sequence output (WLEN WDEN PRE_N READY CLAMP ISO RET PON = %b)",
                            sequence_outputs));
      expect_that(RET === !PON, "RET and PON are not complements");
      expect_that(ISO === CLAMP, "ISO and CLAMP differ");
      if (CLAMP !== 1'b0)
        expect_that(WLEN === 1'b0 && WDEN === 1'b0 && PRE_N === 1'b0 && READY === 1'b0,
                    "WLEN, WDEN, PRE_N or READY not held low while asleep");
    end
  end

  always @(RET) begin
    #(SETTLE);
    if (checking) begin
      expect_that(RST_N === 1'b0 || $realtime - last_rise < 0.01 || $realtime - last_reset < 0.01,
                  "RET moved away from a rising edge and out of reset");
      expect_that($realtime - last_ret_move > 1.0, "RET moved twice within a nanosecond");
    end
    last_ret_move = $realtime;
  end

  always @(negedge CLAMP) begin
    #(SETTLE);
    if (checking) begin
      expect_that(pon_at_last_edge === 1'b1,
                  "the clamps released without PON high since the edge before");
      expect_that(rail_on === 1'b1, "the clamps released before VDDP settled");
    end
  end

  always @(posedge ISO) begin
    #(SETTLE);
    if (checking)
      expect_that(Q === '0, "Q not low under ISO");
  end

  // cycle by cycle against the model
  // Sampled half a nanosecond before each rising edge, when both have settled.
  task automatic compare_with_model;
    logic took;
    took = last_take > last_rise - SETTLE;
    expect_that(took === model_took,
                $sformatf("cycle %s by the controller but %s by the model at the edge at %0t",
                          took ? "taken" : "not taken", model_took ? "taken" : "not", last_rise));
    expect_that(READY === model_ready, $sformatf("READY %b, model %b", READY, model_ready));
    // The model lets a read that a reset has cut short still drive Q in retention, so Q is held
    // to the model only while the model is awake, and to zero under ISO.
    if (ISO === 1'b1)
      expect_that(Q === '0, $sformatf("Q %h under ISO", Q));
    else if (model.awake === 1'b1)
      expect_that(Q === model_q, $sformatf("Q %h, model %h", Q, model_q));
    if (model_took && !model.we_l)
      reads_compared++;
  endtask

  // stimulus
  // Requests change after each rising edge as a master's would: A and D 0.3 ns after it, CE, WE
  // and SLEEP 1 ns after it. A cycle may be stretched in either phase to stop the clock there.
  logic        next_ce = 1'b0, next_we = 1'b0, next_sleep = 1'b1;
  logic [3:0]  next_a = '0;
  logic [15:0] next_d = '0;

  task automatic ask(input logic ce, input logic we, input logic sleep, input logic [3:0] a,
                     input logic [15:0] d);
    next_ce = ce;
    next_we = we;
    next_sleep = sleep;
    next_a = a;
    next_d = d;
  endtask

  task automatic cycle_stretched(input real high_ns, input real low_ns);
    CLK = 1'b1;
    #0.3;
    A = next_a;
    D = next_d;
    #0.7;
    CE = next_ce;
    WE = next_we;
    SLEEP = next_sleep;
    #(high_ns - 1.0);
    CLK = 1'b0;
    #(low_ns - 0.5);
    if (checking)
      compare_with_model();
    #0.5;
  endtask

  task automatic cycle;
    cycle_stretched(5.0, 5.0);
  endtask

  function automatic logic [15:0] pattern(input integer row, input logic inverse);
    return (row % 2 ? 16'haaaa : 16'h5555) ^ {16{inverse}};
  endfunction

  task automatic write_row(input integer row, input logic [15:0] data);
    ask(1'b1, 1'b1, 1'b0, row, data);
    cycle();
  endtask

  task automatic read_row(input integer row);
    ask(1'b1, 1'b0, 1'b0, row, 16'h0f0f);
    cycle();
  endtask

  task automatic idle(input integer count, input logic sleep);
    ask(1'b0, 1'b0, sleep, 4'h0, 16'h0000);
    repeat (count)
      cycle();
  endtask

  task automatic wake;
    idle(4, 1'b0);
  endtask

  task automatic read_all;
    for (int r = 0; r < 16; r++)
      read_row(r);
    idle(1, 1'b0);
  endtask

  // outputs that must hold while the clock is stopped
  function automatic logic [63:0] held_outputs;
    return {WLEN, WDEN, SAE, SAER, PRE_N, RTOG, READY, CLAMP, ISO, RET, PON, WLR, DONE, AL, DL, Q};
  endfunction

  task automatic stopped_cycle(input logic stop_high, input real stop_ns);
    logic [63:0] held;
    fork
      cycle_stretched(stop_high ? stop_ns : 5.0, stop_high ? 5.0 : stop_ns);
      begin
        #((stop_high ? 0.0 : 5.0) + 3.0);
        held = held_outputs();
        #(stop_ns - 3.5);
        expect_that(held_outputs() === held,
                    $sformatf("outputs moved while the clock was stopped %s", stop_high ? "high" : "low"));
      end
    join
  endtask

  // reset pulse inside a cycle, checked while it is low
  task automatic cycle_with_reset(input real at_ns, input real width_ns);
    fork
      cycle();
      begin
        #(at_ns);
        RST_N = 1'b0;
        #0.1;
        expect_that(RET === 1'b1 && PON === 1'b0 && CLAMP === 1'b1 && ISO === 1'b1 && READY === 1'b0
                    && WLEN === 1'b0 && WDEN === 1'b0 && PRE_N === 1'b0 && Q === '0,
                    $sformatf("outputs not in retention just after reset at %0.1f ns into a cycle", at_ns));
        #(width_ns - 0.1);
        RST_N = 1'b1;
      end
    join
  endtask

  // sequence
  // L2: with SLEEP falling 1 ns after an edge and CE held high, the first read is taken at the
  // third edge after the fall, with READY up from the second.
  task automatic wake_with_read(input integer row, input real stop_ns, input logic stop_high);
    integer first_edge;
    realtime sleep_fall;
    ask(1'b1, 1'b0, 1'b0, row, 16'h0000);
    cycle();
    sleep_fall = last_rise + 1.0;
    first_edge = edges;
    for (int k = 1; k <= 3; k++) begin
      if (stop_ns > 0.0)
        stopped_cycle(stop_high, stop_ns);
      else
        cycle();
      case (k)
        1: expect_that(RET === 1'b0 && PON === 1'b1 && CLAMP === 1'b1 && READY === 1'b0
                       && last_take < last_rise,
                       "first wake edge: headers not on, or clamps or READY moved");
        2: expect_that(CLAMP === 1'b0 && ISO === 1'b0 && READY === 1'b1 && last_take < last_rise,
                       "second wake edge: clamps, ISO or READY not released, or a cycle taken");
        3: expect_that(last_take >= last_rise - SETTLE && edges - first_edge == 3,
                       "third wake edge: the first read was not taken");
      endcase
    end
    expect_that(Q === model.mem[row], $sformatf("first read after the wake gave %h", Q));
    if (stop_ns == 0.0)
      $display("wake: first read taken %0.1f ns after SLEEP fell, Q valid %0.1f ns after it",
               last_take - sleep_fall, last_take + 5.0 + periphery.T_SENSE - sleep_fall);
  endtask

  task automatic sleep_with_read(input integer row);
    ask(1'b1, 1'b0, 1'b1, row, 16'h0000);
    cycle();
    cycle();
    expect_that(RET === 1'b1 && PON === 1'b0 && CLAMP === 1'b1 && READY === 1'b0 && last_take < last_rise,
                "sleep edge: not in retention, or a cycle taken with SLEEP and CE both high");
  endtask

  initial begin
    if ($test$plusargs("dump")) begin
      $dumpfile("ctrl_bench.vcd");
      $dumpvars(0, ctrl_bench);
    end

    // power-on reset
    #2.0;
    checking = 1'b1;
    periphery.watching = 1'b1;
    idle(3, 1'b1);
    expect_that(RET === 1'b1 && PON === 1'b0 && CLAMP === 1'b1 && READY === 1'b0,
                "not in retention after reset");
    #1.0 RST_N = 1'b1;
    idle(2, 1'b1);

    // checkerboard written in consecutive cycles, then read back with the inverse written between
    wake();
    for (int r = 0; r < 16; r++)
      write_row(r, pattern(r, 1'b0));
    for (int r = 0; r < 16; r++) begin
      read_row(r);
      write_row((r + 1) % 16, pattern((r + 1) % 16, 1'b1));
    end
    read_all();
    for (int r = 0; r < 16; r++)
      write_row(r, pattern(r, 1'b0));
    for (int r = 15; r >= 0; r--)
      read_row(r);

    // sleep with a read pending, a microsecond with the clock stopped, then the wake (L2)
    sleep_with_read(3);
    stopped_cycle(1'b1, 1000.0);
    idle(2, 1'b1);
    wake_with_read(5, 0.0, 1'b0);
    read_all();

    // clock stopped after every edge of the sequence, high and then low (L1)
    for (int high = 1; high >= 0; high--) begin
      ask(1'b1, 1'b1, 1'b0, 4'd9, 16'h1234);
      stopped_cycle(high, 300.0);
      ask(1'b1, 1'b0, 1'b0, 4'd9, 16'h0000);
      stopped_cycle(high, 300.0);
      ask(1'b1, 1'b0, 1'b1, 4'd9, 16'h0000);
      stopped_cycle(high, 300.0);
      stopped_cycle(high, 300.0);
      idle(1, 1'b1);
      wake_with_read(9, 300.0, high);
      read_all();
      write_row(9, pattern(9, 1'b0));
    end

    // reset in every state, in the high phase, in the low phase before DONE and after it
    for (int i = 0; i < 3; i++) begin
      for (int state = 0; state < 7; state++) begin
        case (state)
          0: begin                              // asleep
            sleep_with_read(1);
            idle(1, 1'b1);
            ask(1'b0, 1'b0, 1'b1, 4'd0, 16'h0000);
          end
          1: begin                              // first wake edge next
            sleep_with_read(1);
            ask(1'b0, 1'b0, 1'b0, 4'd0, 16'h0000);
            cycle();
          end
          2: begin                              // second wake edge next, AWAKE and PRIME
            sleep_with_read(1);
            ask(1'b0, 1'b0, 1'b0, 4'd0, 16'h0000);
            cycle();
            cycle();
          end
          3: idle(1, 1'b0);                     // awake and idle
          4: read_row(12);                      // a read pending
          5: write_row(7, pattern(7, 1'b0));    // a write pending
          6: begin                              // the sleep edge next
            ask(1'b1, 1'b0, 1'b1, 4'd2, 16'h0000);
            cycle();
          end
        endcase
        cycle_with_reset(reset_offsets[i], 1.2);
        idle(2, 1'b1);
        wake();
        write_row(7, pattern(7, 1'b0));
        read_all();
      end
    end

    // reset held over several edges
    read_row(4);
    fork
      idle(3, 1'b0);
      begin
        #2.0 RST_N = 1'b0;
        #25.0 RST_N = 1'b1;
      end
    join
    wake();
    read_all();

    // SLEEP toggled every cycle with a read requested, then every second cycle
    for (int k = 0; k < 24; k++) begin
      ask(1'b1, 1'b0, k % 2 == 0, 4'd6, 16'h0000);
      cycle();
      if (k >= 2)
        expect_that(RET === (k % 2 == 1) && CLAMP === 1'b1 && last_take < last_rise,
                    $sformatf("SLEEP toggling, cycle %0d: RET %b CLAMP %b", k, RET, CLAMP));
    end
    for (int k = 0; k < 24; k++) begin
      ask(1'b1, 1'b0, (k / 2) % 2 == 0, 4'd6, 16'h0000);
      cycle();
      if (k >= 2)
        expect_that(last_take < last_rise, $sformatf("SLEEP every second cycle, cycle %0d: cycle taken", k));
    end
    wake();
    read_all();

    // every row written and read once more
    for (int r = 0; r < 16; r++)
      write_row(r, pattern(r, 1'b1));
    read_all();

    checking = 1'b0;
    periphery.watching = 1'b0;
    expect_that(reads_compared >= 400 && writes_taken >= 80,
                $sformatf("too few accesses: %0d reads and %0d writes", reads_compared, writes_taken));
    $display("edges %0d, checks %0d, reads compared %0d, writes %0d, periphery hazards %0d",
             edges, checks, reads_compared, writes_taken, periphery.hazards);
    $display("failures = %0d", failures + periphery.hazards);
    $finish;
  end

  initial begin
    #1ms;
    $display("ctrl_bench: ran past 1 ms of simulated time");
    $fatal(1);
  end

endmodule
