// Behavioural VCO and dividers of the loop bench's settling run: the VCO's quadratic tuning at
// the corner, divided by the loop ratio, as one oscillator whose output `div` is the divided clock.
//
// As in vco.va, x and y rotate at the offset from fcarrier with amplitude control, and the
// carrier's phase comes from the absolute time, so trap adds no frequency error of its own near
// the carrier. A quadrature pair at the divided frequency ran slow by (omega h)^2 / 12, 82 ppm at
// the 50 ps step it needed. The output is the sine of the total phase through a tanh, so its
// edges fall where that phase crosses a multiple of pi. Each step stops `near` radians short of
// the next crossing and goes through it in steps of at most `fine`, so the PFD sees the edge at
// its time however long the steps between edges are.

`include "disciplines.vams"
`include "constants.vams"

module divided_vco(vctrl, x, y, div);
  inout vctrl, x, y, div;
  electrical vctrl, x, y, div;

  // the VCO's frequency a*v^2 + b*v + c (Hz) over vlow to vhigh, divided by ratio
  parameter real a = 0;
  parameter real b = 0;
  parameter real c = 3.2e9;
  parameter real ratio = 32 from (0:inf);
  parameter real vlow = 0.3;
  parameter real vhigh = 1.45;
  parameter real fcarrier = 100e6 from (0:inf);
  // the output's phase at time 0, in radians, with x = 1 and y = 0 there
  parameter real phase = 0;
  parameter real level = 1.8;
  // edge: the output goes from 12 to 88 % of level over 2 * sharpness radians
  parameter real sharpness = 0.01 from (0:inf);
  parameter real rate = 2e7;
  parameter real near = 0.035 from (0:inf);
  parameter real fine = 5e-12 from (0:inf);
  parameter real turn = 0.02 from (0:inf);

  real v, f, w, r2, carrier, total, ahead, behind, step;

  analog begin
    v = min(max(V(vctrl), vlow), vhigh);
    f = (a * v * v + b * v + c) / ratio;
    w = `M_TWO_PI * (f - fcarrier);
    r2 = V(x) * V(x) + V(y) * V(y);
    I(x) <+ 1e-3 * (ddt(V(x)) * 1e-9 + w * 1e-9 * V(y) - rate * 1e-9 * (1 - r2) * V(x));
    I(y) <+ 1e-3 * (ddt(V(y)) * 1e-9 - w * 1e-9 * V(x) - rate * 1e-9 * (1 - r2) * V(y));
    carrier = `M_TWO_PI * fcarrier * $abstime + phase;
    V(div) <+ 0.5 * level * (1 + tanh((V(y) * cos(carrier) + V(x) * sin(carrier)) / sharpness));

    // steps: fine within `near` of a crossing, else up to the start of the next fine stretch
    total = carrier + atan2(V(y), V(x));
    behind = total - `M_PI * floor(total / `M_PI);
    ahead = `M_PI - behind;
    if (behind < near || ahead < near)
      step = fine;
    else
      step = max((ahead - near) / (`M_TWO_PI * max(f, 0.5 * fcarrier)), fine);
    if (abs(w) * step > turn)
      step = turn / abs(w);
    $bound_step(step);
  end
endmodule
