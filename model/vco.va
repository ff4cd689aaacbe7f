// Behavioural VCO of the loop model: 17 bands, each a quadratic in vctrl through
// the frequencies measured at 0.55, 0.85 and 1.15 V.
//
// We keep the state bounded: x and y rotate at the offset from fcarrier with amplitude
// control, and the output carrier is computed from the absolute time, so trap integrates
// only the offset (at most a few hundred MHz) and adds no frequency error of its own.
//
// On transistors part of a vctrl step reaches the frequency only slowly, so lag_share of
// the tuning goes through a first-order lag of lag_tau, held on the internal node slow.

`include "disciplines.vams"
`include "constants.vams"

module vco_model(vctrl, band0, band1, band2, band3, band4, band5, band6, band7, band8, band9, band10, band11, band12, band13, band14, band15, x, y, out);
  inout vctrl, band0, band1, band2, band3, band4, band5, band6, band7, band8, band9, band10, band11, band12, band13, band14, band15, x, y, out;
  electrical vctrl, band0, band1, band2, band3, band4, band5, band6, band7, band8, band9, band10, band11, band12, band13, band14, band15, x, y, out;
  electrical slow;

  parameter real fcarrier = 3.2e9;
  parameter real shift = 0;
  parameter real vhalf = 0.9;
  parameter real vlow = 0.3;
  parameter real vhigh = 1.45;
  parameter real rate = 2e8;
  // time steps: the next point lands `past` after the output's next zero crossing, and the
  // rotation of x and y turns at most `turn` radians a step
  parameter real past = 0.25e-12 from (0:inf);
  parameter real turn = 0.02 from (0:inf);
  parameter real lag_share = 0 from [0:1];
  parameter real lag_tau = 1e-9 from (0:inf);
  parameter real f055_0 = 3.2e9;
  parameter real f085_0 = 3.2e9;
  parameter real f115_0 = 3.2e9;
  parameter real f055_1 = 3.2e9;
  parameter real f085_1 = 3.2e9;
  parameter real f115_1 = 3.2e9;
  parameter real f055_2 = 3.2e9;
  parameter real f085_2 = 3.2e9;
  parameter real f115_2 = 3.2e9;
  parameter real f055_3 = 3.2e9;
  parameter real f085_3 = 3.2e9;
  parameter real f115_3 = 3.2e9;
  parameter real f055_4 = 3.2e9;
  parameter real f085_4 = 3.2e9;
  parameter real f115_4 = 3.2e9;
  parameter real f055_5 = 3.2e9;
  parameter real f085_5 = 3.2e9;
  parameter real f115_5 = 3.2e9;
  parameter real f055_6 = 3.2e9;
  parameter real f085_6 = 3.2e9;
  parameter real f115_6 = 3.2e9;
  parameter real f055_7 = 3.2e9;
  parameter real f085_7 = 3.2e9;
  parameter real f115_7 = 3.2e9;
  parameter real f055_8 = 3.2e9;
  parameter real f085_8 = 3.2e9;
  parameter real f115_8 = 3.2e9;
  parameter real f055_9 = 3.2e9;
  parameter real f085_9 = 3.2e9;
  parameter real f115_9 = 3.2e9;
  parameter real f055_10 = 3.2e9;
  parameter real f085_10 = 3.2e9;
  parameter real f115_10 = 3.2e9;
  parameter real f055_11 = 3.2e9;
  parameter real f085_11 = 3.2e9;
  parameter real f115_11 = 3.2e9;
  parameter real f055_12 = 3.2e9;
  parameter real f085_12 = 3.2e9;
  parameter real f115_12 = 3.2e9;
  parameter real f055_13 = 3.2e9;
  parameter real f085_13 = 3.2e9;
  parameter real f115_13 = 3.2e9;
  parameter real f055_14 = 3.2e9;
  parameter real f085_14 = 3.2e9;
  parameter real f115_14 = 3.2e9;
  parameter real f055_15 = 3.2e9;
  parameter real f085_15 = 3.2e9;
  parameter real f115_15 = 3.2e9;
  parameter real f055_16 = 3.2e9;
  parameter real f085_16 = 3.2e9;
  parameter real f115_16 = 3.2e9;

  real v, code, weight, f, w, r2, carrier, total, ahead, step;
  real l055, l085, l115;

  analog begin
    // lagging part of the tuning
    I(slow) <+ 1e-3 * (lag_tau * ddt(V(slow)) + V(slow) - V(vctrl));
    v = min(max((1 - lag_share) * V(vctrl) + lag_share * V(slow), vlow), vhigh);
    l055 = (v - 0.85) * (v - 1.15) / 0.18;
    l085 = -(v - 0.55) * (v - 1.15) / 0.09;
    l115 = (v - 0.55) * (v - 0.85) / 0.18;

    // thermometer code, smooth at the switching threshold
    code = 8 + 0.5 * (
      tanh((V(band0) - vhalf) / 0.02) +
      tanh((V(band1) - vhalf) / 0.02) +
      tanh((V(band2) - vhalf) / 0.02) +
      tanh((V(band3) - vhalf) / 0.02) +
      tanh((V(band4) - vhalf) / 0.02) +
      tanh((V(band5) - vhalf) / 0.02) +
      tanh((V(band6) - vhalf) / 0.02) +
      tanh((V(band7) - vhalf) / 0.02) +
      tanh((V(band8) - vhalf) / 0.02) +
      tanh((V(band9) - vhalf) / 0.02) +
      tanh((V(band10) - vhalf) / 0.02) +
      tanh((V(band11) - vhalf) / 0.02) +
      tanh((V(band12) - vhalf) / 0.02) +
      tanh((V(band13) - vhalf) / 0.02) +
      tanh((V(band14) - vhalf) / 0.02) +
      tanh((V(band15) - vhalf) / 0.02));

    // neighbouring bands blend while the code moves
    f = shift;
    weight = max(0.0, 1 - abs(code - 0));
    f = f + weight * (f055_0 * l055 + f085_0 * l085 + f115_0 * l115);
    weight = max(0.0, 1 - abs(code - 1));
    f = f + weight * (f055_1 * l055 + f085_1 * l085 + f115_1 * l115);
    weight = max(0.0, 1 - abs(code - 2));
    f = f + weight * (f055_2 * l055 + f085_2 * l085 + f115_2 * l115);
    weight = max(0.0, 1 - abs(code - 3));
    f = f + weight * (f055_3 * l055 + f085_3 * l085 + f115_3 * l115);
    weight = max(0.0, 1 - abs(code - 4));
    f = f + weight * (f055_4 * l055 + f085_4 * l085 + f115_4 * l115);
    weight = max(0.0, 1 - abs(code - 5));
    f = f + weight * (f055_5 * l055 + f085_5 * l085 + f115_5 * l115);
    weight = max(0.0, 1 - abs(code - 6));
    f = f + weight * (f055_6 * l055 + f085_6 * l085 + f115_6 * l115);
    weight = max(0.0, 1 - abs(code - 7));
    f = f + weight * (f055_7 * l055 + f085_7 * l085 + f115_7 * l115);
    weight = max(0.0, 1 - abs(code - 8));
    f = f + weight * (f055_8 * l055 + f085_8 * l085 + f115_8 * l115);
    weight = max(0.0, 1 - abs(code - 9));
    f = f + weight * (f055_9 * l055 + f085_9 * l085 + f115_9 * l115);
    weight = max(0.0, 1 - abs(code - 10));
    f = f + weight * (f055_10 * l055 + f085_10 * l085 + f115_10 * l115);
    weight = max(0.0, 1 - abs(code - 11));
    f = f + weight * (f055_11 * l055 + f085_11 * l085 + f115_11 * l115);
    weight = max(0.0, 1 - abs(code - 12));
    f = f + weight * (f055_12 * l055 + f085_12 * l085 + f115_12 * l115);
    weight = max(0.0, 1 - abs(code - 13));
    f = f + weight * (f055_13 * l055 + f085_13 * l085 + f115_13 * l115);
    weight = max(0.0, 1 - abs(code - 14));
    f = f + weight * (f055_14 * l055 + f085_14 * l085 + f115_14 * l115);
    weight = max(0.0, 1 - abs(code - 15));
    f = f + weight * (f055_15 * l055 + f085_15 * l085 + f115_15 * l115);
    weight = max(0.0, 1 - abs(code - 16));
    f = f + weight * (f055_16 * l055 + f085_16 * l085 + f115_16 * l115);

    w = `M_TWO_PI * (f - fcarrier);
    r2 = V(x) * V(x) + V(y) * V(y);
    carrier = `M_TWO_PI * fcarrier * $abstime;
    I(x) <+ 1e-3 * (ddt(V(x)) * 1e-9 + w * 1e-9 * V(y) - rate * 1e-9 * (1 - r2) * V(x));
    I(y) <+ 1e-3 * (ddt(V(y)) * 1e-9 - w * 1e-9 * V(x) - rate * 1e-9 * (1 - r2) * V(y));
    V(out) <+ V(y) * cos(carrier) + V(x) * sin(carrier);

    // out is the sine of the carrier's phase plus the angle of (x, y), so it crosses zero where
    // that total reaches a multiple of pi. The digital side reads out on time points, so the
    // step ends just past each crossing, and the rotation sets a bound of its own.
    total = carrier + atan2(V(y), V(x));
    ahead = `M_PI * (floor(total / `M_PI) + 1) - total;
    step = ahead / (`M_TWO_PI * max(f, 0.5 * fcarrier)) + past;
    if (abs(w) * step > turn)
      step = turn / abs(w);
    $bound_step(step);
  end
endmodule
