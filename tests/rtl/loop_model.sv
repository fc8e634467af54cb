// Behavioural stand-in for the loop gate, the array and the arbiter

`timescale 1ns / 1fs

module loop_model (
    input  logic launch,
    output logic osc,
    output logic q1,
    output logic q2
);

  // Loop settings, written by the testbench between runs
  realtime pass_time = 2.5ns;
  realtime clock_to_q = 0.1ns;
  real     offset_ps = 0.0;
  real     step_ps = 0.0;
  real     dead_zone_ps = 6.7;
  logic    dead_level = 1'b0;

  int      oscillation = 0;
  int      falling_edges = 0;
  logic    gate;

  initial begin
    osc = 1'b1;
    q1  = 1'b0;
    q2  = 1'b0;
  end

  // Loop gate NAND with the array as a transport delay. Launch low forces the
  // gate high, so the array idles high and the first pass after launch falls.
  assign gate = ~(launch & osc);

  always @(gate) osc <= #(pass_time) gate;

  always @(posedge launch) begin
    oscillation   = 0;
    falling_edges = 0;
  end

  always @(negedge osc) falling_edges++;

  // Arbiter: phase of outa ahead of outb at each rising arrival
  always @(posedge osc) begin
    real  phase;
    logic a_first, b_first;

    oscillation++;
    phase   = offset_ps + oscillation * step_ps;
    a_first = phase > dead_zone_ps;
    b_first = phase < -dead_zone_ps;
    q1 <= #(clock_to_q) (a_first | (dead_level & ~b_first));
    q2 <= #(clock_to_q) (b_first | (dead_level & ~a_first));
  end

endmodule
