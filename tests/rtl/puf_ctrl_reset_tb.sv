// Reset test of puf_ctrl for a four-state simulator

`timescale 1ns / 1fs

module puf_ctrl_reset_tb;

  localparam int Width = 1 + 32 + 1 + 1 + 1 + 1 + 6;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        start = 1'bx;
  logic [31:0] challenge = 'x;
  logic [2:0]  n_min = 'x;
  logic [2:0]  n_max = 'x;
  logic        launch;
  logic [31:0] sel;
  logic        par;
  logic        done;
  logic        response;
  logic        unreliable;
  logic [5:0]  count;

  // Loop inputs stay unknown until the loop model takes over
  logic        from_loop = 1'b0;
  logic        loop_osc, loop_q1, loop_q2;
  logic        osc, q1, q2;

  logic        watching = 1'b0;
  logic [Width-1:0] outputs;
  logic [Width-1:0] ever_unknown = '0;
  int          failures = 0;

  assign osc = from_loop ? loop_osc : 1'bx;
  assign q1  = from_loop ? loop_q1 : 1'bx;
  assign q2  = from_loop ? loop_q2 : 1'bx;
  assign outputs = {launch, sel, par, done, response, unreliable, count};

  puf_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .challenge(challenge),
      .n_min(n_min),
      .n_max(n_max),
      .osc(osc),
      .q1(q1),
      .q2(q2),
      .launch(launch),
      .sel(sel),
      .par(par),
      .done(done),
      .response(response),
      .unreliable(unreliable),
      .count(count)
  );

  loop_model loop (
      .launch(launch),
      .osc(loop_osc),
      .q1(loop_q1),
      .q2(loop_q2)
  );

  always #2.5ns clk = ~clk;

  // Every output change after the first reset is checked for X and Z
  always @(outputs or posedge clk or negedge clk) begin
    if (watching)
      for (int i = 0; i < Width; i++) if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
  end

  task automatic expect_cleared(input int label);
    if (outputs !== '0) begin
      failures++;
      $display("FAIL %0t reset point %0d: outputs %b", $realtime, label, outputs);
    end
  endtask

  task automatic expect_osc_idle(input int label);
    if ({dut.stop, dut.oscillation, dut.held_response, dut.held_unreliable, dut.held_count} !== '0) begin
      failures++;
      $display("FAIL %0t reset point %0d: osc domain not idle", $realtime, label);
    end
  endtask

  task automatic pulse_start(input logic [31:0] value, input logic [2:0] first,
                             input logic [2:0] last);
    @(negedge clk);
    challenge = value;
    n_min = first;
    n_max = last;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    challenge = 'x;
    n_min = 'x;
    n_max = 'x;
  endtask

  task automatic readout(input logic [31:0] value, input logic [2:0] first,
                         input logic [2:0] last, input int label);
    pulse_start(value, first, last);
    for (int i = 0; i < 400 && done !== 1'b1; i++) @(negedge clk);
    if (done !== 1'b1) begin
      failures++;
      $display("FAIL %0t readout %0d: no done", $realtime, label);
    end
  endtask

  initial begin
    // Reset with every input unknown and the clock running
    #1ns rst_n = 1'b0;
    #0.1ns watching = 1'b1;
    expect_cleared(1);
    repeat (3) @(negedge clk);
    expect_cleared(2);

    // Release with the challenge and the loop still unknown
    start = 1'b0;
    #1.2ns rst_n = 1'b1;
    repeat (4) @(negedge clk);
    expect_cleared(3);

    // A readout, then reset in the middle of the next one
    from_loop = 1'b1;
    loop.step_ps = 1.0;
    readout(32'hC001_0001, 3'd4, 3'd7, 1);
    loop.step_ps = 0.1;
    pulse_start(32'h0000_0003, 3'd1, 3'd7);
    repeat (7) @(posedge clk);
    #1.7ns rst_n = 1'b0;
    #0.1ns expect_cleared(4);
    repeat (3) @(negedge clk);
    expect_cleared(5);
    #0.4ns rst_n = 1'b1;
    repeat (3) @(negedge clk);
    expect_cleared(6);

    // Reset while done is high
    loop.step_ps = -2.0;
    readout(32'h8000_0001, 3'd2, 3'd2, 2);
    repeat (2) @(negedge clk);
    #0.3ns rst_n = 1'b0;
    #0.1ns expect_cleared(7);
    #2ns rst_n = 1'b1;
    loop.step_ps = 3.0;
    readout(32'h0000_00FF, 3'd6, 3'd3, 3);

    // Reset while osc is low, away from any clk edge, then a readout
    loop.step_ps = 0.2;
    pulse_start(32'h0F00_00F0, 3'd3, 3'd7);
    repeat (2) @(negedge loop_osc);
    #0.6ns rst_n = 1'b0;
    #0.1ns expect_cleared(8);
    expect_osc_idle(8);
    repeat (4) @(negedge clk);
    expect_cleared(9);
    #1.3ns rst_n = 1'b1;
    repeat (3) @(negedge clk);
    expect_cleared(10);
    expect_osc_idle(10);
    loop.step_ps = -1.0;
    readout(32'h7000_000E, 3'd0, 3'd5, 4);
    readout(32'h7000_000F, 3'd7, 3'd7, 5);
    repeat (4) @(negedge clk);

    $display("reset failures = %0d", failures);
    $display("reset_unknowns = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
