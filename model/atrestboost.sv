`timescale 1ns/1ps

// defaults: model/compare.tcl at tt on the extracted core, in each range
module atrestboost #(
  parameter real CAPACITANCE           = 8.461e-12,  // miller capacitance, both halves, F
  parameter real GM_FAST               = 10.67e-6,   // input-stage gm at rest, S
  parameter real GM_LOWPOWER           = 1.723e-6,
  parameter real TAIL_FAST             = 0.6272e-6,  // slew current at rest, A
  parameter real TAIL_LOWPOWER         = 83.0e-9,
  parameter real BOOST_FAST            = 8.177,      // slew current at the boost's peak over rest
  parameter real BOOST_LOWPOWER        = 16.23,
  parameter real BOOST_GM_FAST         = 5.133,      // input-stage gm at the boost's peak over rest
  parameter real BOOST_GM_LOWPOWER     = 12.03,
  parameter real DEAD_ZONE_FAST        = 28.67e-3,   // |inp - inn| above which the flag rises, V
  parameter real DEAD_ZONE_LOWPOWER    = 25.03e-3,
  parameter real DELAY_FAST            = 0.3451e-6,  // time beyond the dead zone before the flag, s
  parameter real DELAY_LOWPOWER        = 1.401e-6,
  parameter real ATTACK_FAST           = 0.1428e-6,  // boost rise time constant, s
  parameter real ATTACK_LOWPOWER       = 0.2469e-6,
  parameter real DECAY_FAST            = 11.81e-6,   // boost fall time constant once the flag drops, s
  parameter real DECAY_LOWPOWER        = 58.08e-6,
  parameter real GM_OUTPUT_FAST        = 0.9762e-3,  // output-stage gm at rest, S
  parameter real GM_OUTPUT_LOWPOWER    = 0.1099e-3,
  parameter real BOOST_OUTPUT_FAST     = 3.374,      // output-stage gm at the boost's peak over rest
  parameter real BOOST_OUTPUT_LOWPOWER = 10.51,
  parameter real LOAD                  = 100e-12,    // load assumed for the second pole, F
  parameter real SWING_LOW             = 2.6e-3,     // least distance of out from vss, V (swing bench)
  parameter real SWING_HIGH            = 1.9e-3,     // least distance of out from vdd, V (swing bench)
  parameter real BIAS_PRESENT          = 125e-9,     // half the nominal ibias; the sense's own threshold is not extracted
  parameter real RAMP_UP               = 125e-6,     // range ramp, low power to fast, s
  parameter real RAMP_DOWN             = 66e-6,      // range ramp, fast to low power, s
  parameter real SUPPLY                = 3.3,        // vdd without power pins, V
  parameter real STEP                  = 1e-9        // integration step, s
) (
`ifdef USE_POWER_PINS
  input  real  vdd,
  input  real  vss,
`endif
  input  real  inp,
  input  real  inn,
  output real  out,
  input  real  ibias,
  input  logic speed
);

  localparam real SECOND = 1e9;  // delay units per second

  // state a bench may read
  real  range = 0.0;
  real  boost = 0.0;
  logic flag = 1'b0;
  real  tail_current = 0.0;
  real  internal = 0.0;
  real  time_beyond = 0.0;
  logic present = 1'b0;

  real high, low, plus, minus, bias, error;
  real gm, tail, gain, decay, current;
  real output_gm, output_gain, gm_gain, dead_zone, delay, attack;

  // inf - inf and nan - nan are both nan, which is unequal to zero
  function automatic real finite(input real value);
    return (value - value == 0.0) ? value : 0.0;
  endfunction

  function automatic real between(input real value, input real lowest, input real highest);
    return (value < lowest) ? lowest : (value > highest) ? highest : value;
  endfunction

  function automatic real geometric(input real lowpower, input real fast);
    return lowpower ** (1.0 - range) * fast ** range;
  endfunction

  initial
    forever begin
      // inputs
`ifdef USE_POWER_PINS
      high = finite(vdd);
      low = finite(vss);
`else
      high = SUPPLY;
      low = 0.0;
`endif
      plus = finite(inp);
      minus = finite(inn);
      bias = finite(ibias);

      // start with the output low
      if ($realtime == 0.0) begin
        internal = low;
        out = low;
      end

      // range ramp
      if (speed === 1'b1)
        range = (range + STEP / RAMP_UP < 1.0) ? range + STEP / RAMP_UP : 1.0;
      else
        range = (range - STEP / RAMP_DOWN > 0.0) ? range - STEP / RAMP_DOWN : 0.0;
      gm = geometric(GM_LOWPOWER, GM_FAST);
      tail = geometric(TAIL_LOWPOWER, TAIL_FAST);
      gain = geometric(BOOST_LOWPOWER, BOOST_FAST);
      gm_gain = geometric(BOOST_GM_LOWPOWER, BOOST_GM_FAST);
      dead_zone = geometric(DEAD_ZONE_LOWPOWER, DEAD_ZONE_FAST);
      delay = geometric(DELAY_LOWPOWER, DELAY_FAST);
      attack = geometric(ATTACK_LOWPOWER, ATTACK_FAST);
      decay = geometric(DECAY_LOWPOWER, DECAY_FAST);
      output_gm = geometric(GM_OUTPUT_LOWPOWER, GM_OUTPUT_FAST);
      output_gain = geometric(BOOST_OUTPUT_LOWPOWER, BOOST_OUTPUT_FAST);

      // bias present
      present = bias > BIAS_PRESENT;
`ifdef USE_POWER_PINS
      present = present && high - low > 1.0;
`endif

      // flag timer
      // the sense pairs take their tails from ibias, so the timer runs only while it is present
      error = plus - minus;
      if (present && (error > dead_zone || error < -dead_zone))
        time_beyond = time_beyond + STEP;
      else
        time_beyond = 0.0;
      // half a step of slack keeps the sum of many steps from missing the delay by rounding
      flag = time_beyond >= delay - 0.5 * STEP;

      // boost state
      if (!present)
        boost = 0.0;
      else if (flag)
        boost = boost + (1.0 - boost) * (1.0 - $exp(-STEP / attack));
      else
        boost = boost - boost * (1.0 - $exp(-STEP / decay));

      // input stage
      // the boost lifts the pairs out of weak inversion, so gm rises less than the tail current
      tail_current = tail * (1.0 + (gain - 1.0) * boost);
      gm = gm * (1.0 + (gm_gain - 1.0) * boost);
      current = present ? tail_current * $tanh(gm * error / tail_current) : 0.0;

      // miller integrator and output pole
      // the boost raises the output stage's current too, so the second pole moves out with it
      if (present) begin
        internal = between(internal + current * STEP / CAPACITANCE, low + SWING_LOW, high - SWING_HIGH);
        output_gm = output_gm * (1.0 + (output_gain - 1.0) * boost);
        out = between(out + (internal - out) * (1.0 - $exp(-STEP * output_gm / LOAD)), low + SWING_LOW, high - SWING_HIGH);
      end

      #(STEP * SECOND);
    end

endmodule
