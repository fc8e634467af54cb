// Self-checking testbench of puf_ctrl around the behavioural loop

`timescale 1ns / 1fs

module puf_ctrl_tb;

  localparam realtime ClockPeriod = 5ns;
  localparam int Timeout = 400;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [31:0] challenge = '0;
  logic [2:0]  n_min = '0;
  logic [2:0]  n_max = '0;
  logic        launch;
  logic [31:0] sel;
  logic        par;
  logic        done;
  logic        response;
  logic        unreliable;
  logic [5:0]  count;
  logic        osc, q1, q2;

  int          failures = 0;
  int          checks = 0;
  int          launches = 0;

  // Window of the next start, and of the readout under way
  int          window_min = 4;
  int          window_max = 7;

  puf_ctrl dut (.*);

  loop_model loop (
      .launch(launch),
      .osc(osc),
      .q1(q1),
      .q2(q2)
  );

  always #(ClockPeriod / 2) clk = ~clk;

  always @(posedge launch) launches++;

  // A wait that never ends would otherwise spin on the clock forever
  initial begin
    #1ms;
    $fatal(1, "FAIL watchdog: bench still running after 1 ms");
  end

  task automatic check(input string what, input logic ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t window %0d to %0d: %s", $realtime, window_min, window_max, what);
    end
  endtask

  // Expected outcome from the loop settings
  task automatic expect_result(output logic exp_response, output logic exp_unreliable,
                               output int exp_count);
    exp_response   = 1'b0;
    exp_unreliable = 1'b1;
    exp_count      = window_max;
    for (int n = window_min; n <= window_max; n++) begin
      real phase;
      phase = loop.offset_ps + n * loop.step_ps;
      if (phase > loop.dead_zone_ps || phase < -loop.dead_zone_ps) begin
        exp_response   = phase > 0;
        exp_unreliable = 1'b0;
        exp_count      = n;
        break;
      end
    end
  endtask

  task automatic configure(input real pass_ns, input real offset_ps, input real step_ps,
                           input logic dead_level);
    loop.pass_time    = pass_ns * 1ns;
    loop.offset_ps    = offset_ps;
    loop.step_ps      = step_ps;
    loop.dead_level   = dead_level;
    loop.dead_zone_ps = 6.7;
  endtask

  task automatic set_window(input int first, input int last);
    window_min = first;
    window_max = last;
  endtask

  // Drive start for one cycle with the window. The window inputs move away
  // right after the edge, so only the registered window can steer the readout.
  task automatic load(input logic [31:0] value, input string name);
    @(negedge clk);
    challenge = value;
    n_min     = 3'(window_min);
    n_max     = 3'(window_max);
    start     = 1'b1;
    @(posedge clk);
    #0.5ns;
    start = 1'b0;
    n_min = ~n_min;
    n_max = ~n_max;
    check({name, ": sel holds the challenge"}, sel === value);
    check({name, ": par is the challenge parity"}, par === ^value);
    check({name, ": window registered"},
          dut.window_min === 3'(window_min) && dut.window_max === 3'(window_max));
    check({name, ": done cleared by start"}, done === 1'b0);
    check({name, ": launch waits one clock"}, launch === 1'b0);
  endtask

  // Start and check the launch sequence
  task automatic pulse_start(input logic [31:0] value, input string name);
    load(value, name);
    @(posedge clk);
    #0.5ns;
    check({name, ": launch one clock after start"}, launch === 1'b1);
  endtask

  // A refused window answers one clock after start and never launches
  task automatic refused_case(input int first, input int last, input logic [31:0] value);
    string name;
    int    edges;
    int    launched;
    name = $sformatf("refused_%0d_%0d", first, last);
    edges = loop.falling_edges;
    launched = launches;
    set_window(first, last);
    load(value, name);
    @(posedge clk);
    #0.5ns;
    check({name, ": done one clock after start"}, done === 1'b1);
    check({name, ": flagged"}, unreliable === 1'b1);
    check({name, ": response cleared"}, response === 1'b0);
    check({name, ": count cleared"}, count === 6'd0);
    repeat (4) begin
      check({name, ": run stays low"}, dut.run === 1'b0 && launch === 1'b0);
      check({name, ": result held"},
            done === 1'b1 && unreliable === 1'b1 && response === 1'b0 && count === 6'd0);
      @(posedge clk);
      #0.5ns;
    end
    check({name, ": no launch"}, launches == launched);
    check({name, ": loop idle"}, loop.falling_edges == edges && osc === 1'b1);
  endtask

  // Wait for done and check the result, the edge count and the clearing of run
  task automatic finish_run(input string name, input int cycles_after_done);
    logic exp_response, exp_unreliable;
    int   exp_count;
    int   cycles;
    int   launch_fall_cycle;

    expect_result(exp_response, exp_unreliable, exp_count);

    cycles = 0;
    launch_fall_cycle = launch === 1'b0 ? 0 : -1;
    while (done !== 1'b1 && cycles < Timeout) begin
      @(posedge clk);
      #0.5ns;
      cycles++;
      if (launch_fall_cycle < 0 && launch === 1'b0) launch_fall_cycle = cycles;
    end
    check({name, ": done within the timeout"}, done === 1'b1);
    if (done !== 1'b1) return;

    check({name, ": launch fell before done"}, launch_fall_cycle >= 0);
    check({name, ": done at most four clocks after stop"},
          cycles - launch_fall_cycle <= 4 && cycles - launch_fall_cycle >= 1);
    check({name, ": response"}, response === exp_response);
    check({name, ": unreliable"}, unreliable === exp_unreliable);
    check({name, ": count"}, count === 6'(exp_count));
    check({name, ": falling edges are count + 1"}, loop.falling_edges == exp_count + 1);
    check({name, ": run still high at done"}, dut.run === 1'b1);

    // A negative count hands over at done, for a start on the next clock
    if (cycles_after_done < 0) return;

    @(posedge clk);
    #0.5ns;
    check({name, ": run cleared one clock after done"}, dut.run === 1'b0);
    check({name, ": osc domain reset once run is low"},
          dut.stop === 1'b0 && dut.oscillation === 6'd0 && dut.held_count === 6'd0);

    repeat (cycles_after_done) begin
      @(posedge clk);
      #0.5ns;
      check({name, ": done held"}, done === 1'b1);
      check({name, ": launch stays low"}, launch === 1'b0);
      check({name, ": response held after run cleared"}, response === exp_response);
      check({name, ": unreliable held after run cleared"}, unreliable === exp_unreliable);
      check({name, ": count held after run cleared"}, count === 6'(exp_count));
    end
    check({name, ": loop idle after the run"}, loop.falling_edges == exp_count + 1 && osc === 1'b1);
  endtask

  task automatic run_case(input string name, input logic [31:0] value, input real pass_ns,
                          input real offset_ps, input real step_ps, input logic dead_level);
    configure(pass_ns, offset_ps, step_ps, dead_level);
    pulse_start(value, name);
    finish_run(name, 6);
  endtask

  task automatic expect_kind(input string name, input string kind);
    logic r, u;
    int   c;
    expect_result(r, u, c);
    case (kind)
      "nmin":  check({name, ": case decides at n_min"}, !u && c == window_min);
      "later": check({name, ": case decides after n_min"}, !u && c > window_min);
      "nmax":  check({name, ": case decides at n_max"}, !u && c == window_max);
      "flag":  check({name, ": case flags"}, u);
      default: check({name, ": unknown case kind"}, 1'b0);
    endcase
  endtask

  task automatic kind_case(input string name, input string kind, input logic [31:0] value,
                           input real pass_ns, input real offset_ps, input real step_ps,
                           input logic dead_level);
    configure(pass_ns, offset_ps, step_ps, dead_level);
    expect_kind(name, kind);
    run_case(name, value, pass_ns, offset_ps, step_ps, dead_level);
  endtask

  task automatic check_cleared(input string name);
    check({name, ": outputs cleared"},
          {launch, sel, par, done, response, unreliable, count} === '0);
    check({name, ": clk domain cleared"},
          dut.run === 1'b0 && dut.armed === 1'b0 && dut.stop_sync === 2'b00 &&
          dut.window_min === 3'd0 && dut.window_max === 3'd0);
    check({name, ": osc domain cleared"},
          dut.stop === 1'b0 && dut.oscillation === 6'd0 && dut.held_response === 1'b0 &&
          dut.held_unreliable === 1'b0 && dut.held_count === 6'd0);
  endtask

  // The loop must empty and stay high once launch is low
  task automatic check_loop_stops(input string name);
    int edges;
    repeat (3) @(posedge clk);
    edges = loop.falling_edges;
    repeat (4) @(posedge clk);
    check({name, ": loop stopped"}, loop.falling_edges == edges && osc === 1'b1);
  endtask

  // Start pulse with another challenge while a readout runs
  task automatic stray_start(input logic [31:0] value, input string name);
    logic [31:0] held;
    logic [5:0]  oscillation;
    held = sel;
    oscillation = dut.oscillation;
    @(negedge clk);
    challenge = value;
    n_min     = 3'(window_max);
    n_max     = 3'(window_min) - 3'd1;
    start     = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check({name, ": stray start keeps sel"}, sel === held);
    check({name, ": stray start keeps par"}, par === ^held);
    check({name, ": stray start keeps the window"},
          dut.window_min === 3'(window_min) && dut.window_max === 3'(window_max));
    check({name, ": stray start keeps run"}, dut.run === 1'b1);
    check({name, ": stray start leaves the count running"},
          dut.oscillation >= oscillation);
  endtask

  // Every readout case in the window set last
  task automatic readouts();
    real step_at_nmin;
    real step_at_nmax;
    real step_later;
    real step_past_nmax;
    int  edges;

    // Decision at n_min although the arbiter decides from the first oscillation
    kind_case("nmin_a", "nmin", 32'h0000_0001, 2.5, 0.0, 10.0, 1'b0);
    kind_case("nmin_b", "nmin", 32'h8000_0003, 2.5, 0.0, -10.0, 1'b1);

    // Decision after n_min, one and two oscillations later
    if (window_max >= window_min + 1) begin
      step_later = 6.7 / (window_min + 0.7);
      kind_case("later_a", "later", 32'hA5A5_A5A5, 3.1, 0.0, step_later, 1'b0);
    end
    if (window_max >= window_min + 2) begin
      step_later = -6.7 / (window_min + 1.6);
      kind_case("later_b", "later", 32'h1234_5678, 1.8, 0.0, step_later, 1'b1);
    end

    // An early arbiter answer of the other sign must not stick
    if (window_max >= window_min + 1) begin
      step_later = -14.7 / (window_min + 0.6);
      kind_case("offset", "later", 32'hFFFF_FFFE, 2.2, 8.0, step_later, 1'b0);
    end

    // Decision on the last oscillation
    step_at_nmax = 6.7 / (window_max - 0.5);
    kind_case("at_nmax", "nmax", 32'h0F0F_0F0E, 4.4, 0.0, step_at_nmax, 1'b1);

    // First arbiter answer exactly at n_min, of either sign
    step_at_nmin = 6.7 / (window_min - 0.5);
    kind_case("first_at_nmin_a", "nmin", 32'h0000_0300, 2.9, 0.0, step_at_nmin, 1'b0);
    check("first_at_nmin_a: no answer before n_min", step_at_nmin * (window_min - 1) < 6.7);
    kind_case("first_at_nmin_b", "nmin", 32'h4000_0001, 3.6, 0.0, -step_at_nmin, 1'b1);

    // Flag at n_max while the arbiter answers on the emptying pass
    step_past_nmax = 6.7 / (window_max + 0.5);
    kind_case("flag_at_nmax_a", "flag", 32'h00FF_0000, 2.6, 0.0, step_past_nmax, 1'b0);
    check("flag_at_nmax_a: arbiter answered one oscillation after n_max",
          loop.oscillation == window_max + 1 && (q1 ^ q2) === 1'b1);
    kind_case("flag_at_nmax_b", "flag", 32'h8421_8421, 4.1, 0.0, -step_past_nmax, 1'b1);
    check("flag_at_nmax_b: arbiter answered one oscillation after n_max",
          loop.oscillation == window_max + 1 && (q1 ^ q2) === 1'b1);

    // Dead zone until n_max, with both arbiter levels
    kind_case("flag_low", "flag", 32'h0000_0000, 4.4, 0.0, 0.3, 1'b0);
    kind_case("flag_high", "flag", 32'hFFFF_FFFF, 2.7, 1.0, -0.2, 1'b1);

    // Back to back, the second start sampled on the clock edge after done
    configure(2.5, 0.0, 3.0, 1'b0);
    pulse_start(32'hDEAD_BEEF, "back_first");
    finish_run("back_first", -1);
    configure(2.5, 0.0, -3.0, 1'b0);
    pulse_start(32'h0123_4567, "back_second");
    finish_run("back_second", 4);

    // A start during a run is ignored. This and the other cases that act in the
    // middle of a readout need one that lasts at least five oscillations.
    if (window_max >= 5) begin
      configure(3.3, 0.0, 1.0, 1'b0);
      pulse_start(32'h5555_AAAA, "busy");
      repeat (3) @(posedge clk);
      @(negedge clk);
      challenge = 32'h3333_3333;
      n_min     = 3'd1;
      n_max     = 3'd1;
      start     = 1'b1;
      @(negedge clk);
      start = 1'b0;
      check("busy: start during a run keeps sel", sel === 32'h5555_AAAA);
      check("busy: start during a run keeps the window",
            dut.window_min === 3'(window_min) && dut.window_max === 3'(window_max));
      check("busy: start during a run keeps launch", launch === 1'b1);
      finish_run("busy", 2);
    end

    // Repeated starts during a late readout, until stop
    configure(2.3, 0.0, step_at_nmax, 1'b0);
    pulse_start(32'h0C0C_3030, "busy_late");
    while (launch === 1'b1) stray_start(32'hFFFF_0000 ^ sel, "busy_late");
    finish_run("busy_late", 3);

    // A start between stop and done
    configure(2.8, 0.0, -1.5, 1'b0);
    pulse_start(32'h6000_0006, "busy_stop");
    wait (launch === 1'b0);
    check("busy_stop: done still low at stop", done === 1'b0);
    stray_start(32'h1111_1111, "busy_stop");
    check("busy_stop: done not yet high", done === 1'b0);
    finish_run("busy_stop", 4);

    // start held for three clocks loads only its first challenge and window
    if (window_max >= 5) begin
      configure(2.5, 0.0, 2.5, 1'b1);
      @(negedge clk);
      challenge = 32'h0000_F00D;
      n_min     = 3'(window_min);
      n_max     = 3'(window_max);
      start     = 1'b1;
      @(negedge clk);
      challenge = 32'hBAD0_0000;
      n_min     = 3'd0;
      check("held_start: first challenge loaded", sel === 32'h0000_F00D);
      @(negedge clk);
      challenge = 32'h0BAD_0BAD;
      n_max     = 3'd7;
      @(negedge clk);
      start = 1'b0;
      check("held_start: sel kept", sel === 32'h0000_F00D && par === ^32'h0000_F00D);
      check("held_start: window kept",
            dut.window_min === 3'(window_min) && dut.window_max === 3'(window_max));
      check("held_start: one launch", launch === 1'b1 && dut.run === 1'b1);
      finish_run("held_start", 6);
    end

    // Reset in the middle of a run
    if (window_max >= 5) begin
      configure(3.0, 0.0, 0.2, 1'b0);
      pulse_start(32'h7777_0001, "reset");
      repeat (6) @(posedge clk);
      check("reset: loop running before reset", launch === 1'b1 && loop.falling_edges > 0);
      #1.3ns rst_n = 1'b0;
      #0.2ns;
      check("reset: outputs cleared at once",
            {launch, sel, par, done, response, unreliable, count} === '0);
      repeat (3) @(posedge clk);
      check("reset: outputs stay cleared",
            {launch, sel, par, done, response, unreliable, count} === '0);
      check("reset: osc domain cleared", dut.stop === 1'b0 && dut.oscillation === 6'd0);
      #1ns rst_n = 1'b1;
      repeat (4) @(posedge clk);
      check("reset: loop idle after reset", osc === 1'b1);
      run_case("after_reset", 32'h8000_0000, 2.5, 0.0, 2.0, 1'b0);

      // Reset while osc is low, away from any clk edge
      configure(3.7, 0.0, 0.1, 1'b0);
      pulse_start(32'h2468_ACE0, "reset_osc");
      repeat (3) @(negedge osc);
      #0.9ns check("reset_osc: osc low at reset", osc === 1'b0 && launch === 1'b1);
      rst_n = 1'b0;
      #0.1ns check_cleared("reset_osc");
      check_loop_stops("reset_osc");
      @(negedge clk);
      #0.7ns rst_n = 1'b1;
      repeat (8) @(posedge clk);
      check_cleared("reset_osc released");
      run_case("after_reset_osc", 32'h1357_9BDF, 3.7, 0.0, -2.2, 1'b0);
    end

    // Reset between stop and done, so a stop was already on its way through
    configure(2.4, 0.0, 3.0, 1'b1);
    pulse_start(32'h0000_8001, "reset_stop");
    wait (launch === 1'b0);
    @(posedge clk);
    #0.4ns rst_n = 1'b0;
    #0.1ns check_cleared("reset_stop");
    edges = loop.falling_edges;
    repeat (2) @(posedge clk);
    #1.1ns rst_n = 1'b1;
    repeat (8) @(posedge clk);
    check_cleared("reset_stop released");
    check("reset_stop: loop idle", loop.falling_edges == edges && osc === 1'b1);
    run_case("after_reset_stop", 32'hFFFF_0001, 2.4, 0.0, 3.0, 1'b1);
  endtask

  // Windows of the readout suite: the product's range, both ends and single reads
  localparam int Windows = 7;
  localparam int WindowFirst[Windows] = '{4, 1, 1, 7, 4, 2, 6};
  localparam int WindowLast[Windows] = '{7, 7, 1, 7, 4, 5, 7};

  initial begin
    int refused;

    // Reset
    repeat (3) @(posedge clk);
    #1ns rst_n = 1'b1;
    repeat (2) @(posedge clk);

    for (int w = 0; w < Windows; w++) begin
      set_window(WindowFirst[w], WindowLast[w]);
      $display("window %0d to %0d", window_min, window_max);
      readouts();
    end

    // Every valid window decides at n_min, decides at n_max and flags
    for (int first = 1; first <= 7; first++) begin
      for (int last = first; last <= 7; last++) begin
        set_window(first, last);
        run_case("sweep_nmin", 32'h0000_1001, 2.5, 0.0, 10.0, 1'b0);
        check("sweep_nmin: at n_min", !unreliable && count == 6'(first) && response);
        run_case("sweep_nmax", 32'h0000_2002, 2.5, 0.0, -6.7 / (last - 0.5), 1'b1);
        check("sweep_nmax: at n_max", !unreliable && count == 6'(last) && !response);
        run_case("sweep_flag", 32'h0000_3003, 3.4, 0.4, 0.3, 1'b1);
        check("sweep_flag: flagged at n_max", unreliable && count == 6'(last));
      end
    end

    // Every refused window, each after a decided readout so that the result
    // has to change. Every third start follows done on the next clock.
    refused = 0;
    for (int first = 0; first <= 7; first++) begin
      for (int last = 0; last <= 7; last++) begin
        if (first != 0 && last != 0 && first <= last) continue;
        set_window(1, 7);
        configure(2.5, 0.0, 10.0, 1'b0);
        pulse_start(32'hC0DE_0000 | 32'(8 * first + last), "before_refused");
        finish_run("before_refused", refused % 3 == 0 ? -1 : 2);
        refused_case(first, last, 32'h0000_C0DE ^ 32'(first << 8) ^ 32'(last << 4));
        refused++;
      end
    end
    check("every refused window ran", refused == 36);

    // A readout straight after a refused one
    set_window(3, 3);
    run_case("after_refused", 32'h0BAD_F00D, 2.5, 0.0, -10.0, 1'b0);

    // Back to back in another window, the second start on the clock after done
    set_window(1, 2);
    configure(2.5, 0.0, 1.0, 1'b0);
    pulse_start(32'h00C0_FFEE, "window_change_first");
    finish_run("window_change_first", -1);
    check("window_change_first: flagged at 2", unreliable && count == 6'd2);
    set_window(7, 7);
    pulse_start(32'h00C0_FFEF, "window_change_second");
    finish_run("window_change_second", 3);
    check("window_change_second: decided at 7", !unreliable && count == 6'd7 && response);

    $display("checks = %0d", checks);
    $display("bench failures = %0d", failures);
    $finish;
  end

endmodule
