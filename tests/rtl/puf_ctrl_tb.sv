// Self-checking testbench of puf_ctrl around the behavioural loop

`timescale 1ns / 1fs

module puf_ctrl_tb #(
    parameter int NMIN = 4,
    parameter int NMAX = 12
);

  localparam realtime ClockPeriod = 5ns;
  localparam int Timeout = 400;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [31:0] challenge = '0;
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

  puf_ctrl #(
      .NMIN(NMIN),
      .NMAX(NMAX)
  ) dut (
      .*
  );

  loop_model loop (
      .launch(launch),
      .osc(osc),
      .q1(q1),
      .q2(q2)
  );

  always #(ClockPeriod / 2) clk = ~clk;

  task automatic check(input string what, input logic ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t %s", $realtime, what);
    end
  endtask

  // Expected outcome from the loop settings
  task automatic expect_result(output logic exp_response, output logic exp_unreliable,
                               output int exp_count);
    exp_response   = 1'b0;
    exp_unreliable = 1'b1;
    exp_count      = NMAX;
    for (int n = NMIN; n <= NMAX; n++) begin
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

  // Drive start for one cycle and check the launch sequence
  task automatic pulse_start(input logic [31:0] value, input string name);
    @(negedge clk);
    challenge = value;
    start     = 1'b1;
    @(posedge clk);
    #0.5ns;
    start = 1'b0;
    check({name, ": sel holds the challenge"}, sel === value);
    check({name, ": par is the challenge parity"}, par === ^value);
    check({name, ": done cleared by start"}, done === 1'b0);
    check({name, ": launch waits one clock"}, launch === 1'b0);
    @(posedge clk);
    #0.5ns;
    check({name, ": launch one clock after start"}, launch === 1'b1);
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
      "nmin":  check({name, ": case decides at NMIN"}, !u && c == NMIN);
      "later": check({name, ": case decides after NMIN"}, !u && c > NMIN);
      "nmax":  check({name, ": case decides at NMAX"}, !u && c == NMAX);
      "flag":  check({name, ": case flags"}, u);
      default: check({name, ": unknown case kind"}, 1'b0);
    endcase
  endtask

  task automatic check_cleared(input string name);
    check({name, ": outputs cleared"},
          {launch, sel, par, done, response, unreliable, count} === '0);
    check({name, ": clk domain cleared"},
          dut.run === 1'b0 && dut.armed === 1'b0 && dut.stop_sync === 2'b00);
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
    start     = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check({name, ": stray start keeps sel"}, sel === held);
    check({name, ": stray start keeps par"}, par === ^held);
    check({name, ": stray start keeps run"}, dut.run === 1'b1);
    check({name, ": stray start leaves the count running"},
          dut.oscillation >= oscillation);
  endtask

  initial begin
    real step_at_nmin;
    real step_at_nmax;
    real step_later;
    real step_past_nmax;
    int  edges;

    $display("puf_ctrl_tb NMIN = %0d NMAX = %0d", NMIN, NMAX);

    // Reset
    repeat (3) @(posedge clk);
    #1ns rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // Decision at NMIN although the arbiter decides from the first oscillation
    configure(2.5, 0.0, 10.0, 1'b0);
    expect_kind("nmin_a", "nmin");
    run_case("nmin_a", 32'h0000_0001, 2.5, 0.0, 10.0, 1'b0);
    configure(2.5, 0.0, -10.0, 1'b1);
    expect_kind("nmin_b", "nmin");
    run_case("nmin_b", 32'h8000_0003, 2.5, 0.0, -10.0, 1'b1);

    // Decision after NMIN, one and two oscillations later
    step_later = 6.7 / (NMIN + 0.7);
    configure(3.1, 0.0, step_later, 1'b0);
    expect_kind("later_a", "later");
    run_case("later_a", 32'hA5A5_A5A5, 3.1, 0.0, step_later, 1'b0);
    step_later = -6.7 / (NMIN + 1.6);
    configure(1.8, 0.0, step_later, 1'b1);
    expect_kind("later_b", "later");
    run_case("later_b", 32'h1234_5678, 1.8, 0.0, step_later, 1'b1);

    // An early arbiter answer of the other sign must not stick
    step_later = -14.7 / (NMIN + 0.6);
    configure(2.2, 8.0, step_later, 1'b0);
    expect_kind("offset", "later");
    run_case("offset", 32'hFFFF_FFFE, 2.2, 8.0, step_later, 1'b0);

    // Decision on the last oscillation
    step_at_nmax = 6.7 / (NMAX - 0.5);
    configure(4.4, 0.0, step_at_nmax, 1'b1);
    expect_kind("at_nmax", "nmax");
    run_case("at_nmax", 32'h0F0F_0F0E, 4.4, 0.0, step_at_nmax, 1'b1);

    // First arbiter answer exactly at NMIN, of either sign
    step_at_nmin = 6.7 / (NMIN - 0.5);
    configure(2.9, 0.0, step_at_nmin, 1'b0);
    expect_kind("first_at_nmin_a", "nmin");
    run_case("first_at_nmin_a", 32'h0000_0300, 2.9, 0.0, step_at_nmin, 1'b0);
    check("first_at_nmin_a: no answer before NMIN", step_at_nmin * (NMIN - 1) < 6.7);
    configure(3.6, 0.0, -step_at_nmin, 1'b1);
    expect_kind("first_at_nmin_b", "nmin");
    run_case("first_at_nmin_b", 32'h4000_0001, 3.6, 0.0, -step_at_nmin, 1'b1);

    // Flag at NMAX while the arbiter answers on the emptying pass
    step_past_nmax = 6.7 / (NMAX + 0.5);
    configure(2.6, 0.0, step_past_nmax, 1'b0);
    expect_kind("flag_at_nmax_a", "flag");
    run_case("flag_at_nmax_a", 32'h00FF_0000, 2.6, 0.0, step_past_nmax, 1'b0);
    check("flag_at_nmax_a: arbiter answered one oscillation after NMAX",
          loop.oscillation == NMAX + 1 && (q1 ^ q2) === 1'b1);
    configure(4.1, 0.0, -step_past_nmax, 1'b1);
    expect_kind("flag_at_nmax_b", "flag");
    run_case("flag_at_nmax_b", 32'h8421_8421, 4.1, 0.0, -step_past_nmax, 1'b1);
    check("flag_at_nmax_b: arbiter answered one oscillation after NMAX",
          loop.oscillation == NMAX + 1 && (q1 ^ q2) === 1'b1);

    // Dead zone until NMAX, with both arbiter levels
    configure(4.4, 0.0, 0.3, 1'b0);
    expect_kind("flag_low", "flag");
    run_case("flag_low", 32'h0000_0000, 4.4, 0.0, 0.3, 1'b0);
    configure(2.7, 1.0, -0.2, 1'b1);
    expect_kind("flag_high", "flag");
    run_case("flag_high", 32'hFFFF_FFFF, 2.7, 1.0, -0.2, 1'b1);

    // Back to back, the second start sampled on the clock edge after done
    configure(2.5, 0.0, 3.0, 1'b0);
    pulse_start(32'hDEAD_BEEF, "back_first");
    finish_run("back_first", -1);
    configure(2.5, 0.0, -3.0, 1'b0);
    pulse_start(32'h0123_4567, "back_second");
    finish_run("back_second", 4);

    // A start during a run is ignored
    configure(3.3, 0.0, 1.0, 1'b0);
    pulse_start(32'h5555_AAAA, "busy");
    repeat (3) @(posedge clk);
    @(negedge clk);
    challenge = 32'h3333_3333;
    start     = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check("busy: start during a run keeps sel", sel === 32'h5555_AAAA);
    check("busy: start during a run keeps launch", launch === 1'b1);
    finish_run("busy", 2);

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

    // start held for three clocks loads only its first challenge
    configure(2.5, 0.0, 2.5, 1'b1);
    @(negedge clk);
    challenge = 32'h0000_F00D;
    start     = 1'b1;
    @(negedge clk);
    challenge = 32'hBAD0_0000;
    check("held_start: first challenge loaded", sel === 32'h0000_F00D);
    @(negedge clk);
    challenge = 32'h0BAD_0BAD;
    @(negedge clk);
    start = 1'b0;
    check("held_start: sel kept", sel === 32'h0000_F00D && par === ^32'h0000_F00D);
    check("held_start: one launch", launch === 1'b1 && dut.run === 1'b1);
    finish_run("held_start", 6);

    // Reset in the middle of a run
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

    $display("checks = %0d", checks);
    $display("bench failures = %0d", failures);
    $finish;
  end

endmodule
