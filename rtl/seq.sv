// Bulcom sequencer: the four phases of one decision from a clock at four
// times the decision rate (clk4: 2.5 ns in the fast mode, 20 ns in the slow).
//
//   clk4 edge:  ... -> rst -> can -> trk -> lat -> rst ...
//   rst  reset:  outputs equalised, inputs to vicm
//   can  cancel: offset stored on the hold capacitors (oc_r = 1)
//   trk  track:  inputs on the gates, loop open
//   lat  latch:  regeneration; qclk rises at its end
//
// Exactly one of rst/can/trk/lat is 1. Every phase is the output of its own
// flip-flop, so the edge that starts latch passes one flop only, and lat
// drives the phases cell alone. The ring corrects itself: rst is loaded
// whenever none of rst/can/trk is set, so an all-zero or doubled state
// returns to one-hot within four clocks.
//
// oc_en and speed are taken at a decision boundary (the clk4 edge that
// starts rst). While rst_n is low, spd_r follows the speed pin through a
// latch, so the analog bias is already in the right mode while clk4 is held
// after the release; the registered copy takes over at the first boundary.
//
// rst_n asserts asynchronously and is released on the second clk4 edge
// (two-flop synchroniser), so the phase flops never leave reset near an edge.
module seq (
  input  logic clk4,   // 4x the decision rate
  input  logic rst_n,  // active low; holds the phase in rst
  input  logic oc_en,  // offset cancellation on
  input  logic speed,  // 1: 100 MS/s, 0: 12.5 MS/s at 1/8 bias
  output logic rst,    // reset phase
  output logic can,    // cancel phase
  output logic trk,    // track phase
  output logic lat,    // latch phase
  output logic oc_r,   // oc_en, registered at the decision boundary
  output logic spd_r,  // speed, registered (passes through in reset)
  output logic qclk    // rises at the end of latch (equal to rst)
);

  // Reset release synchroniser.
  logic sync1, arst_n;
  always_ff @(posedge clk4 or negedge rst_n)
    if (!rst_n) begin
      sync1  <= 1'b0;
      arst_n <= 1'b0;
    end else begin
      sync1  <= 1'b1;
      arst_n <= sync1;
    end

  // One-hot phase ring, one flop a phase; qclk has its own flop (D = lat,
  // the same value as rst's in a clean ring) so it does not load rst.
  logic spd_f;  // speed, taken at the last boundary
  logic run;    // a boundary has passed since reset
  // The next edge starts rst: lat is set, or the ring is empty. Taken from
  // the other three phases, so that lat's flop drives nothing here but qclk.
  logic bnd;
  assign bnd = ~(rst | can | trk);
  always_ff @(posedge clk4 or negedge arst_n)
    if (!arst_n) begin
      rst   <= 1'b1;
      can   <= 1'b0;
      trk   <= 1'b0;
      lat   <= 1'b0;
      qclk  <= 1'b1;
      oc_r  <= 1'b1;
      spd_f <= 1'b0;
      run   <= 1'b0;
    end else begin
      rst  <= bnd;
      can  <= rst;
      trk  <= can;
      lat  <= trk;
      qclk <= lat;
      if (bnd) begin  // this edge starts rst: a decision boundary
        oc_r  <= oc_en;
        spd_f <= speed;
        run   <= 1'b1;
      end
    end

  // speed while rst_n is low, held from the release to the first boundary.
  logic spd_l;
  always_latch
    if (!rst_n) spd_l = speed;

  assign spd_r = run ? spd_f : spd_l;

endmodule
