// Readout controller of the oscillation arbiter PUF.
// A start registers the challenge, its parity and the window n_min to n_max, and
// one clock later run raises launch, or done rises at once with the bit flagged
// when the window is empty or starts at zero. A counter clocked by the falling
// edges of osc reads the arbiter after every oscillation, holds off a decision
// below n_min and stops the loop at a decision or at n_max, where the bit is
// flagged unreliable. The clk domain then copies the held result, raises done and
// only afterwards clears run, because run low is what resets the osc domain.

`timescale 1ns / 1ps

module puf_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] challenge,
    input  logic [2:0]  n_min,
    input  logic [2:0]  n_max,
    input  logic        osc,
    input  logic        q1,
    input  logic        q2,
    output logic        launch,
    output logic [31:0] sel,
    output logic        par,
    output logic        done,
    output logic        response,
    output logic        unreliable,
    output logic [5:0]  count
);

  logic       armed;
  logic [2:0] window_min;
  logic [2:0] window_max;
  logic       refused;
  logic [1:0] stop_sync;

  // run is also the asynchronous reset of the osc domain
  /* verilator lint_off SYNCASYNCNET */
  logic       run;
  /* verilator lint_on SYNCASYNCNET */

  logic       stop;
  logic [5:0] oscillation;
  logic       held_response;
  logic       held_unreliable;
  logic [5:0] held_count;

  // stop only rises while run is high, so this gate cannot glitch
  assign launch = run & ~stop;

  assign refused = window_min == 3'd0 || window_min > window_max;

  // Challenge, window, run and result
  // A start is taken while idle or once done is high. One that arrives during
  // a readout is ignored, so sel and the window never move under an oscillating
  // loop. A start right after done drops run for one cycle, which resets the osc
  // domain. A refused window answers in the cycle where run would have risen.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel        <= '0;
      par        <= 1'b0;
      window_min <= '0;
      window_max <= '0;
      armed      <= 1'b0;
      run        <= 1'b0;
      done       <= 1'b0;
      response   <= 1'b0;
      unreliable <= 1'b0;
      count      <= '0;
    end else if (start && !armed && (!run || done)) begin
      sel        <= challenge;
      par        <= ^challenge;
      window_min <= n_min;
      window_max <= n_max;
      done       <= 1'b0;
      armed      <= 1'b1;
      run        <= 1'b0;
    end else if (armed && refused) begin
      armed      <= 1'b0;
      response   <= 1'b0;
      unreliable <= 1'b1;
      count      <= '0;
      done       <= 1'b1;
    end else if (armed) begin
      armed <= 1'b0;
      run   <= 1'b1;
    end else if (run && done) begin
      run <= 1'b0;
    end else if (run && stop_sync[1]) begin
      response   <= held_response;
      unreliable <= held_unreliable;
      count      <= held_count;
      done       <= 1'b1;
    end
  end

  // Stop synchroniser
  // Held clear while run is low, so that a new run never sees the last stop.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) stop_sync <= '0;
    else if (!run) stop_sync <= '0;
    else stop_sync <= {stop_sync[0], stop};
  end

  // Oscillation counter and decision
  // The first falling edge closes the falling launch pass (oscillation 0). Each
  // later one follows the rising arrivals that clocked the arbiter. Reset is
  // released while the loop still idles high, since launch rises with run. The
  // window registers come from the clk domain but stay still while run is high.
  always_ff @(negedge osc or negedge run) begin
    if (!run) begin
      stop            <= 1'b0;
      oscillation     <= '0;
      held_response   <= 1'b0;
      held_unreliable <= 1'b0;
      held_count      <= '0;
    end else if (!stop) begin
      oscillation <= oscillation + 6'd1;
      if (oscillation >= {3'd0, window_min} && (q1 ^ q2)) begin
        held_response <= q1;
        held_count    <= oscillation;
        stop          <= 1'b1;
      end else if (oscillation == {3'd0, window_max}) begin
        held_unreliable <= 1'b1;
        held_count      <= oscillation;
        stop            <= 1'b1;
      end
    end
  end

endmodule
