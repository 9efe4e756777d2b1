// Ducaro control logic bench

`timescale 1ns / 1ps

module ducaro_ctrl_bench;

  localparam real PERIOD    = 25.0;
  localparam real RC_PERIOD = 97.0;
  localparam real CLK_TO_Q  = 0.3;
  localparam real TIME_OUT  = 3.0e6;

  logic       CLK_XO;
  logic       RST_N;
  logic       EN;
  logic [4:0] TRIM;
  logic       TRIM_WE;
  logic       AMP_OK;
  wire  [4:0] CODE;
  wire        CLK;
  wire        READY;
  wire  [4:0] model_code;
  wire        model_ready;
  wire        model_clock_high;

  int  checks;
  int  failures;
  int  reset_unknowns;
  real tolerance_pct;
  string sdf_file;

  // Device and reference model
  ducaro_ctrl dut (
    .CLK_XO, .RST_N, .EN, .TRIM, .TRIM_WE, .AMP_OK, .CODE, .CLK, .READY
  );

  ducaro_ctrl_model model (
    .CLK_XO, .RST_N, .EN, .TRIM, .TRIM_WE, .AMP_OK,
    .code       (model_code),
    .ready      (model_ready),
    .clock_high (model_clock_high)
  );

  // Annotate cell delays
  initial
    if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);

  // Crystal clock
  // The clock stops only after a whole high phase, as the squarer's does.
  bit oscillating = 0;

  initial CLK_XO = 1'b1;

  always begin
    #(PERIOD / 2);
    if (oscillating || CLK_XO) CLK_XO = ~CLK_XO;
  end

  // Microcontroller clock, its own or CLK
  bit   use_clk = 0;
  logic rc_clock = 1'b0;
  wire  mcu_clock = use_clk ? CLK : rc_clock;

  always #(RC_PERIOD / 2) rc_clock = ~rc_clock;

  // Write from the microcontroller's flops
  // TRIM settles one cycle before TRIM_WE rises. When CLK stops under a
  // running write, TRIM_WE stays high until CLK returns.
  task automatic mcu_write(input logic [4:0] value, input int high_cycles);
    @(posedge mcu_clock) TRIM <= #(CLK_TO_Q) value;
    @(posedge mcu_clock) TRIM_WE <= #(CLK_TO_Q) 1'b1;
    repeat (high_cycles) @(posedge mcu_clock);
    TRIM_WE <= #(CLK_TO_Q) 1'b0;
    @(posedge mcu_clock);
  endtask

  // Switch the microcontroller's clock
  task automatic mcu_on_clk(input bit on);
    wait (CLK === 1'b0 && rc_clock === 1'b0);
    use_clk = on;
  endtask

  // Count and report one check
  task automatic expect_equal(input string what, input logic [7:0] got, input logic [7:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 30)
        $display("FAIL at %0.3f ns: %s is %b, expected %b", $realtime, what, got, want);
    end
  endtask

  task automatic expect_true(input string what, input bit condition);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 30) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // Compare outputs with the model
  task automatic compare_outputs(input string when);
    expect_equal({when, ": READY"}, READY, model_ready);
    expect_equal({when, ": CODE"}, CODE, model_code);
  endtask

  task automatic compare_idle(input string when);
    compare_outputs(when);
    expect_equal({when, ": CLK"}, CLK, 1'b0);
  endtask

  // Count unknown outputs after a reset
  task automatic count_unknowns(input string when);
    logic [6:0] outputs;
    int unknown;
    outputs = {CODE, CLK, READY};
    unknown = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) unknown++;
    reset_unknowns += unknown;
    $display("reset check, %s: CODE %b CLK %b READY %b, %0d unknown", when, CODE, CLK, READY, unknown);
    expect_equal({when, ": CODE after reset"}, CODE, 5'd0);
    expect_equal({when, ": CLK after reset"}, CLK, 1'b0);
    expect_equal({when, ": READY after reset"}, READY, 1'b0);
  endtask

  // Compare each phase
  always @(posedge CLK_XO)
    if (EN && RST_N) begin
      #(PERIOD / 4);
      if (EN && RST_N) expect_equal("CLK in a high phase", CLK, model_clock_high);
    end

  always @(negedge CLK_XO)
    if (EN && RST_N) begin
      compare_outputs("mid-cycle");
      #(PERIOD / 4);
      if (EN && RST_N) expect_equal("CLK in a low phase", CLK, 1'b0);
    end

  // Measure CLK pulses at each start and stop
  // A stop within the pulse in which EN or RST_N fell is an abort, which cuts
  // the clock at once by design, and is left out of the figures.
  realtime clk_rise = -1.0;
  realtime clk_fall = -1.0;
  realtime live_fall = -1.0;
  bit      clk_running = 0;
  int      run_pulses;
  real     high_pct [2];
  real     last_low_pct;
  real     start_high_min = 100.0;
  real     start_low_min = 100.0;
  real     stop_high_min = 100.0;
  real     stop_low_min = 100.0;
  int      starts;
  int      stops;
  int      aborts;

  real     clk_delay = -1.0;

  always @(negedge EN or negedge RST_N) live_fall = $realtime;

  // Measure the CLK delay
  // CLK_XO changes only on a grid of half periods from time 0.
  always @(posedge CLK)
    if (clk_delay < 0) clk_delay = $realtime - $floor($realtime / (PERIOD / 2)) * (PERIOD / 2);

  function automatic real smaller(input real a, input real b);
    return a < b ? a : b;
  endfunction

  task automatic close_run();
    clk_running = 0;
    if (live_fall >= clk_rise) begin
      aborts++;
    end else begin
      stops++;
      stop_high_min = smaller(stop_high_min, high_pct[0]);
      if (run_pulses > 1) begin
        stop_high_min = smaller(stop_high_min, high_pct[1]);
        stop_low_min  = smaller(stop_low_min, last_low_pct);
      end
    end
  endtask

  always @(posedge CLK) begin
    if (clk_running && $realtime - clk_fall > 1.5 * PERIOD) close_run();
    if (clk_running) begin
      last_low_pct = ($realtime - clk_fall) / PERIOD * 100.0;
      if (run_pulses == 1) start_low_min = smaller(start_low_min, last_low_pct);
      expect_true($sformatf("CLK low for %.2f %% between pulses", last_low_pct),
                  last_low_pct >= 50.0 - tolerance_pct);
    end else begin
      clk_running = 1;
      run_pulses  = 0;
      starts++;
    end
    clk_rise = $realtime;
  end

  always @(negedge CLK)
    if (clk_rise >= 0) begin
      high_pct[1] = high_pct[0];
      high_pct[0] = ($realtime - clk_rise) / PERIOD * 100.0;
      run_pulses++;
      clk_fall = $realtime;
      if (live_fall < clk_rise) begin
        if (run_pulses <= 2) start_high_min = smaller(start_high_min, high_pct[0]);
        expect_true($sformatf("CLK high for %.2f %%", high_pct[0]),
                    high_pct[0] >= 50.0 - tolerance_pct && high_pct[0] <= 50.0 + tolerance_pct);
      end
    end

  always @(posedge CLK_XO)
    if (clk_running && CLK === 1'b0 && $realtime - clk_fall > 1.5 * PERIOD) close_run();

  // Check each load under a gated CLK
  always @(CODE)
    if (EN === 1'b1 && RST_N === 1'b1) begin
      expect_equal("READY when CODE changes", READY, 1'b0);
      expect_equal("CLK when CODE changes", CLK, 1'b0);
      expect_true("CLK gated for half a period before CODE changes",
                  $realtime - clk_fall >= PERIOD / 2 * (1.0 - tolerance_pct / 100.0));
    end

  // Wait for READY, with a limit
  task automatic wait_ready(input string what);
    realtime began;
    began = $realtime;
    fork : waiting
      wait (READY === 1'b1);
      #(2 * 300 * PERIOD) begin
        expect_true({what, ": READY rises"}, 1'b0);
      end
    join_any
    disable waiting;
    $display("%s: READY after %.0f cycles of CLK_XO", what, ($realtime - began) / PERIOD);
  endtask

  // Wait for READY to fall and rise again
  task automatic wait_requalified(input string what);
    fork : falling
      wait (READY === 1'b0);
      #(10 * PERIOD) begin
        expect_true({what, ": READY falls"}, 1'b0);
      end
    join_any
    disable falling;
    wait_ready(what);
  endtask

  // Hold AMP_OK for some samples
  task automatic amp_ok_samples(input int samples);
    @(negedge CLK_XO) AMP_OK = 1'b1;
    repeat (samples) @(posedge CLK_XO);
    @(negedge CLK_XO) AMP_OK = 1'b0;
    @(posedge CLK_XO);
    @(negedge CLK_XO);
  endtask

  task automatic start_crystal();
    #(1000.0);
    oscillating = 1;
    repeat (20) @(posedge CLK_XO);
    @(negedge CLK_XO) AMP_OK = 1'b1;
  endtask

  task automatic stop_crystal();
    oscillating = 0;
    AMP_OK = 1'b0;
  endtask

  task automatic report();
    $display("checks = %0d", checks);
    $display("clk_starts = %0d", starts);
    $display("clk_stops = %0d", stops);
    $display("clk_aborts = %0d", aborts);
    $display("clk_delay_ns = %.3f", clk_delay);
    $display("clk_start_high_min_pct = %.3f", start_high_min);
    $display("clk_start_low_min_pct = %.3f", start_low_min);
    $display("clk_stop_high_min_pct = %.3f", stop_high_min);
    $display("clk_stop_low_min_pct = %.3f", stop_low_min);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
  endtask

  // Stop a bench that hangs
  initial begin
    #(TIME_OUT);
    expect_true("the bench ends within its time", 1'b0);
    report();
    $finish;
  end

  initial begin
    if (!$value$plusargs("tolerance_pct=%f", tolerance_pct)) tolerance_pct = 0.01;

    // Reset with CLK_XO high and unknown inputs
    $display("step: reset with CLK_XO high, EN high and unknown inputs");
    RST_N   = 1'b0;
    EN      = 1'b1;
    TRIM    = 'x;
    TRIM_WE = 1'b0;
    AMP_OK  = 1'bx;
    #5;
    count_unknowns("CLK_XO high");
    #20;
    EN = 1'b0;
    #5;
    count_unknowns("EN low");
    TRIM   = '0;
    AMP_OK = 1'b0;
    #20 RST_N = 1'b1;
    #20 compare_idle("after reset");

    // Write with EN low and no clock
    $display("step: writes with EN low and no clock");
    mcu_write(5'd21, 1);
    compare_idle("EN low, write 21");
    expect_equal("CODE after write 21", CODE, 5'd21);
    mcu_write(5'd6, 1);
    compare_idle("EN low, write 6");
    expect_equal("CODE after write 6", CODE, 5'd6);

    // Write twice before the first CLK_XO edge
    $display("step: two writes between EN rising and the first CLK_XO edge");
    EN = 1'b1;
    #50 compare_idle("EN high, no clock");
    mcu_write(5'd13, 1);
    compare_idle("write 13 before the clock");
    mcu_write(5'd14, 2);
    compare_idle("write 14 before the clock");
    expect_equal("CODE held before the clock", CODE, 5'd6);
    oscillating = 1;
    repeat (8) @(posedge CLK_XO);
    #1 expect_equal("CODE loaded by CLK_XO", CODE, 5'd14);

    // Chatter AMP_OK as near its comparator's threshold
    $display("step: AMP_OK chattering, high for 1 to 7 samples at a time");
    repeat (20) @(posedge CLK_XO);
    for (int i = 0; i < 40; i++) amp_ok_samples(i * 3 % 7 + 1);
    expect_equal("READY after chatter", READY, 1'b0);

    // Toggle AMP_OK near the count of 256
    $display("step: AMP_OK high for 255, 256, 254 and 257 samples");
    amp_ok_samples(255);
    expect_equal("READY after 255 samples", READY, 1'b0);
    amp_ok_samples(256);
    amp_ok_samples(254);
    amp_ok_samples(257);
    @(negedge CLK_XO) AMP_OK = 1'b1;
    wait_requalified("start");

    // Write from a flop on CLK, with TRIM_WE held over the gate
    $display("step: running write from a flop on CLK, TRIM_WE held high while CLK stops");
    mcu_on_clk(1);
    repeat (10) @(posedge CLK);
    mcu_write(5'd16, 8);
    expect_equal("CODE after running write 16", CODE, 5'd16);
    expect_equal("READY back after running write 16", READY, 1'b1);

    // Write from a flop on CLK, with one cycle of TRIM_WE
    $display("step: running write with one cycle of TRIM_WE");
    repeat (10) @(posedge CLK);
    mcu_write(5'd15, 1);
    wait_requalified("write 15");
    expect_equal("CODE after running write 15", CODE, 5'd15);

    // Write twice back to back
    $display("step: two running writes back to back");
    repeat (10) @(posedge CLK);
    mcu_write(5'd7, 1);
    mcu_write(5'd8, 1);
    wait_requalified("writes 7 and 8");
    expect_equal("CODE after writes 7 and 8", CODE, 5'd8);

    // Pulse TRIM_WE for less than a CLK_XO phase
    $display("step: running write with a 3 ns TRIM_WE pulse");
    mcu_on_clk(0);
    repeat (10) @(posedge CLK_XO);
    #2.1 TRIM = 5'd9;
    #20 TRIM_WE = 1'b1;
    #3 TRIM_WE = 1'b0;
    #1000 wait_ready("short write 9");
    expect_equal("CODE after short write 9", CODE, 5'd9);

    // Lose AMP_OK for one sample
    $display("step: AMP_OK low for one sample while running");
    repeat (10) @(posedge CLK_XO);
    amp_ok_samples(1);
    AMP_OK = 1'b1;
    wait_requalified("AMP_OK back");

    // Drop EN in the middle of the count
    $display("step: EN low in the middle of the count");
    mcu_on_clk(1);
    repeat (5) @(posedge CLK);
    mcu_write(5'd3, 1);
    mcu_on_clk(0);
    wait (model.held == 100);
    #3 EN = 1'b0;
    stop_crystal();
    #5 compare_idle("EN low in the count");
    expect_equal("CODE kept with EN low", CODE, 5'd3);
    mcu_write(5'd27, 1);
    compare_idle("EN low, write 27");
    EN = 1'b1;
    start_crystal();
    wait_ready("EN high again");
    expect_equal("CODE after EN high again", CODE, 5'd27);

    // Reset in the middle of a CLK pulse
    $display("step: reset in the middle of a CLK pulse");
    repeat (20) @(posedge CLK_XO);
    #5 RST_N = 1'b0;
    #5 count_unknowns("reset while running");
    compare_idle("reset while running");
    @(negedge CLK_XO) #(PERIOD / 4) RST_N = 1'b1;
    wait_ready("after reset");
    expect_equal("CODE after reset", CODE, 5'd0);

    // Run on, then stop
    $display("step: running write after the reset, then EN low");
    mcu_on_clk(1);
    repeat (10) @(posedge CLK);
    mcu_write(5'd31, 2);
    wait_requalified("write 31");
    expect_equal("CODE after write 31", CODE, 5'd31);
    repeat (20) @(posedge CLK);
    mcu_on_clk(0);
    @(negedge CLK_XO) #(PERIOD / 4) EN = 1'b0;
    stop_crystal();
    #100 compare_idle("EN low at the end");
    expect_equal("CODE kept at the end", CODE, 5'd31);

    // Expect every kind of start and stop
    expect_true("at least ten CLK starts", starts >= 10);
    expect_true("at least eight CLK stops", stops >= 8);
    report();
    $finish;
  end

endmodule
