// Readout controller of the oscillation arbiter PUF.
// A start registers the challenge and its parity, and one clock later run raises
// launch. A counter clocked by the falling edges of osc reads the arbiter after
// every oscillation, holds off a decision below NMIN and stops the loop at a
// decision or at NMAX, where the bit is flagged unreliable. The clk domain then
// copies the held result, raises done and only afterwards clears run, because
// run low is what resets the osc domain.

`timescale 1ns / 1ps

module puf_ctrl #(
    parameter int NMIN = 4,
    parameter int NMAX = 6
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] challenge,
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

  if (NMIN < 1 || NMIN > NMAX || NMAX > 63) begin : bad_count_limits
    $error("puf_ctrl needs 1 <= NMIN <= NMAX <= 63");
  end

  logic       armed;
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

  // Challenge, run and result
  // A start is taken while idle or once done is high. One that arrives during
  // a readout is ignored, so sel never moves under an oscillating loop. A start
  // right after done drops run for one cycle, which resets the osc domain.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel        <= '0;
      par        <= 1'b0;
      armed      <= 1'b0;
      run        <= 1'b0;
      done       <= 1'b0;
      response   <= 1'b0;
      unreliable <= 1'b0;
      count      <= '0;
    end else if (start && !armed && (!run || done)) begin
      sel   <= challenge;
      par   <= ^challenge;
      done  <= 1'b0;
      armed <= 1'b1;
      run   <= 1'b0;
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
  // released while the loop still idles high, since launch rises with run.
  always_ff @(negedge osc or negedge run) begin
    if (!run) begin
      stop            <= 1'b0;
      oscillation     <= '0;
      held_response   <= 1'b0;
      held_unreliable <= 1'b0;
      held_count      <= '0;
    end else if (!stop) begin
      oscillation <= oscillation + 6'd1;
      if (oscillation >= 6'(NMIN) && (q1 ^ q2)) begin
        held_response <= q1;
        held_count    <= oscillation;
        stop          <= 1'b1;
      end else if (oscillation == 6'(NMAX)) begin
        held_unreliable <= 1'b1;
        held_count      <= oscillation;
        stop            <= 1'b1;
      end
    end
  end

endmodule
