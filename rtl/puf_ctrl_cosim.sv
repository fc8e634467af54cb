// puf_ctrl with its ports packed for d_cosim
// The generated model lists ports by width class (up to 8, 16, 32 and 64 bits)
// whatever their order here, and the ngspice shim moves bits with 32-bit
// shifts. So no vector is wider than 32 bits, and the two vectors of each
// direction fall in different classes. The first bit of each vector on the
// A-device line is its msb.

`timescale 1ns / 1ps

module puf_ctrl_cosim #(
    parameter int NMIN = 4,
    parameter int NMAX = 6
) (
    input  logic [5:0]  control,    // clk rst_n start osc q1 q2
    input  logic [31:0] challenge,
    output logic [10:0] status,     // launch par done response unreliable count[5:0]
    output logic [31:0] sel
);

  logic launch, par, done, response, unreliable;
  logic [5:0] count;

  puf_ctrl #(
      .NMIN(NMIN),
      .NMAX(NMAX)
  ) ctrl (
      .clk       (control[5]),
      .rst_n     (control[4]),
      .start     (control[3]),
      .challenge (challenge),
      .osc       (control[2]),
      .q1        (control[1]),
      .q2        (control[0]),
      .launch    (launch),
      .sel       (sel),
      .par       (par),
      .done      (done),
      .response  (response),
      .unreliable(unreliable),
      .count     (count)
  );

  assign status = {launch, par, done, response, unreliable, count};

endmodule
