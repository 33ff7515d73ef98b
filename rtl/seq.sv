// Bulcom sequencer: the four phases of one decision from a clock at four
// times the decision rate (clk4: 2.5 ns in the fast mode, 20 ns in the slow).
//
//   clk4 edge:  ... -> rst -> can -> trk -> lat -> rst ...
//   rst  reset:  outputs equalised, inputs to vicm
//   can  cancel: offset stored on the hold capacitors (oc_r = 1)
//   trk  track:  inputs on the gates, loop open
//   lat  latch:  regeneration; qclk rises at its end
//
// Cancel starts from clk4's falling edge in mid reset, so that S5/S6 conduct
// for about 1.5 periods less the phases cell's gaps: at the slow corner the
// whole period (2.5 ns, of which the gaps took 1.1 ns and the loop got 3.2
// time constants) was too short for the cancel loop to settle (Bulcom design
// review, DR19). A falling-edge flop (ecn) takes rst's flop in mid reset and
// holds for one period: rst = its flop and not ecn, can = its flop or ecn.
// Neither gate can glitch, since its two inputs never change on the same
// edge. rst therefore lasts half a period and can one and a half; the cancel
// window follows clk4's duty cycle (50 % in the benches).
//
// Exactly one of rst/can/trk/lat is 1. trk and lat are each the output of
// their own flip-flop, so the edge that starts latch passes one flop only,
// and lat drives the phases cell alone. The ring corrects itself: rst's flop
// is loaded whenever none of the ring's rst/can/trk flops is set, so an
// all-zero or doubled state returns to one-hot within four clocks.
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
  output logic qclk    // rises at the end of latch (equal to rst's flop)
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

  // One-hot phase ring, one flop a phase (rst_f, can_f, trk, lat); qclk has
  // its own flop (D = lat, the same value as rst_f's in a clean ring) so it
  // does not load rst_f. rst_f and can_f are stored inverted (rst_fn,
  // can_fn), so that each output gate below is one inverting stage from its
  // flop: the edges that start reset and track pass one gate more than
  // before, about 0.1 ns at the slow corner, and no inverter.
  logic rst_fn, can_fn;  // the ring's reset and cancel periods, inverted
  logic ecn;    // early cancel: from mid reset to mid cancel
  logic spd_f;  // speed, taken at the last boundary
  logic run;    // a boundary has passed since reset
  // The next edge starts rst: lat is set, or the ring is empty. Taken from
  // the other three phases, so that lat's flop drives nothing here but qclk.
  logic bnd;
  assign bnd = rst_fn & can_fn & ~trk;
  always_ff @(posedge clk4 or negedge arst_n)
    if (!arst_n) begin
      rst_fn <= 1'b0;
      can_fn <= 1'b1;
      trk    <= 1'b0;
      lat    <= 1'b0;
      qclk   <= 1'b1;
      oc_r   <= 1'b1;
      spd_f  <= 1'b0;
      run    <= 1'b0;
    end else begin
      rst_fn <= ~bnd;
      can_fn <= rst_fn;
      trk    <= ~can_fn;
      lat    <= trk;
      qclk   <= lat;
      if (bnd) begin  // this edge starts rst: a decision boundary
        oc_r  <= oc_en;
        spd_f <= speed;
        run   <= 1'b1;
      end
    end

  // Early cancel, on clk4's falling edge: set in mid reset, cleared in mid
  // cancel (rst_f is then 0). Held at 0 while the ring is in reset, so rst
  // stays 1 until the first falling edge after the release.
  always_ff @(negedge clk4 or negedge arst_n)
    if (!arst_n) ecn <= 1'b0;
    else         ecn <= ~rst_fn;

  // rst = rst_f & ~ecn, can = can_f | ecn
  assign rst = ~(rst_fn | ecn);
  assign can = ~(can_fn & ~ecn);

  // speed while rst_n is low, held from the release to the first boundary.
  logic spd_l;
  always_latch
    if (!rst_n) spd_l = speed;

  assign spd_r = run ? spd_f : spd_l;

endmodule
