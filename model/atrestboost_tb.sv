`timescale 1ns/1ps

module atrestboost_tb;

  localparam real SECOND = 1e9;     // delay units per second
  localparam real SAMPLE = 10e-9;   // sampling period of the bench, s
  localparam real BIAS = 250e-9;
  localparam real REST = 1.15;

  real  inp = REST;
  real  ibias = 0.0;
  logic speed = 1'b0;
  wire real out;

  integer failures = 0;
  integer checks = 0;
  integer broken = 0;
  bit     watching = 0;

  // results of measure
  real settle, worst, peak_boost, lowest, highest, flag_drop;

  atrestboost dut (.inp(inp), .inn(out), .out(out), .ibias(ibias), .speed(speed));

  function automatic real seconds();
    return $realtime / SECOND;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic wait_for(input real duration);
    #(duration * SECOND);
  endtask

  task automatic check(input string name, input bit pass, input real value);
    checks = checks + 1;
    if (!pass) failures = failures + 1;
    $display("%s %s %g", pass ? "ok  " : "FAIL", name, value);
  endtask

  // settle is the last time out was farther than tolerance from target, from the start
  task automatic measure(input real target, input real tolerance, input real window);
    real start;
    start = seconds();
    settle = 0.0;
    worst = 0.0;
    peak_boost = dut.boost;
    lowest = out;
    highest = out;
    flag_drop = -1.0;
    while (seconds() - start < window) begin
      wait_for(SAMPLE);
      if (magnitude(out - target) > tolerance) settle = seconds() - start;
      if (magnitude(out - target) > worst) worst = magnitude(out - target);
      if (dut.boost > peak_boost) peak_boost = dut.boost;
      if (out < lowest) lowest = out;
      if (out > highest) highest = out;
      if (dut.flag) flag_drop = seconds() - start;
    end
  endtask

  // a speed change at rest moves out by under 2 mV, and the range ends at its new end
  task automatic change_speed(input logic value, input string name, input real ramp);
    speed = value;
    measure(REST, 2e-3, 1.1 * ramp);
    check({"speed to ", name, " at rest: out within 2 mV, mV"}, worst < 2e-3, worst * 1e3);
    check({"range reaches ", name}, dut.range == (value ? 1.0 : 0.0), dut.range);
  endtask

  // time from start until out passes level, interpolated between samples
  task automatic crossing(input real level, input real start, input real limit, output real at);
    real last_out, last_time;
    last_out = out;
    last_time = seconds();
    at = limit;
    while (seconds() - start < limit) begin
      wait_for(SAMPLE);
      if ((last_out - level) * (out - level) <= 0.0 && out != last_out) begin
        at = last_time - start + (level - last_out) / (out - last_out) * (seconds() - last_time);
        return;
      end
      last_out = out;
      last_time = seconds();
    end
  endtask

  task automatic rest(input real limit);
    real start;
    start = seconds();
    while ((dut.boost > 1e-3 || dut.flag) && seconds() - start < limit) wait_for(1e-6);
  endtask

  // one step, then the boost a few decay times after the flag dropped
  task automatic step(input string name, input real target, input real limit, input real decay);
    inp = target;
    measure(target, 2e-3, limit + 20e-6);
    check({name, " settle to 2 mV, us"}, settle < limit, settle * 1e6);
    check({name, " boost peak"}, peak_boost > 0.5, peak_boost);
    if (flag_drop + 4.0 * decay > limit + 20e-6) wait_for(flag_drop + 4.0 * decay - (limit + 20e-6));
    check({name, " boost after four decay times"}, dut.boost < 0.05, dut.boost);
    rest(10.0 * decay);
  endtask

  // no nan on out and no unknown flag at any sample once the inputs are set
  initial begin
    wait (watching);
    forever begin
      wait_for(100e-9);
      if (out != out || $isunknown(dut.flag)) broken = broken + 1;
    end
  end

  initial begin
    real start, low_time, high_time, low_boost, expected, slope;

    // case 1: ibias absent, then present
    watching = 1;
    measure(0.0, 1e-12, 20e-6);
    check("absent: out held at 0 V", worst <= 1e-12, worst);
    check("absent: boost held at 0", peak_boost == 0.0, peak_boost);
    ibias = BIAS;
    measure(REST, 2e-3, 120e-6);
    check("bias arrives: out reaches inp within 2 mV, us", settle < 100e-6, settle * 1e6);
    rest(1e-3);

    // case 2: low-power range
    step("low power rise", REST + 1.0, 40e-6, dut.DECAY_LOWPOWER);
    step("low power fall", REST, 40e-6, dut.DECAY_LOWPOWER);

    // case 3: fast range, and speed changes at rest
    change_speed(1'b1, "fast", dut.RAMP_UP);
    step("fast rise", REST + 1.0, 10e-6, dut.DECAY_FAST);
    step("fast fall", REST, 10e-6, dut.DECAY_FAST);
    change_speed(1'b0, "low power", dut.RAMP_DOWN);
    rest(1e-3);

    // case 4: inside the dead zone, low-power range
    start = seconds();
    inp = REST + 10e-3;
    crossing(REST + 0.632 * 10e-3, start, 20e-6, high_time);
    expected = dut.CAPACITANCE / dut.GM_LOWPOWER + dut.LOAD / dut.GM_OUTPUT_LOWPOWER;
    measure(inp, 0.1e-3, 20e-6);
    check("dead zone: no flag", flag_drop < 0.0, flag_drop);
    check("dead zone: boost stays at 0", peak_boost < 1e-3, peak_boost);
    check("dead zone: 63 percent time over C/gm + load/gm_output", magnitude(high_time / expected - 1.0) < 0.3, high_time / expected);
    inp = REST;
    rest(1e-3);

    // case 5: swing
    inp = 0.05;
    measure(inp, 0.5e-3, 60e-6);
    check("swing: out within 0.5 mV of 0.05 V, mV", magnitude(out - inp) < 0.5e-3, (out - inp) * 1e3);
    check("swing: out above SWING_LOW", lowest >= dut.SWING_LOW, lowest);
    inp = 0.0;
    measure(inp, 0.5e-3, 60e-6);
    check("swing: out within 0.5 mV of SWING_LOW, mV", magnitude(out - dut.SWING_LOW) < 0.5e-3, (out - dut.SWING_LOW) * 1e3);
    check("swing: out above SWING_LOW at vss", lowest >= dut.SWING_LOW, lowest);
    inp = 3.25;
    measure(inp, 0.5e-3, 60e-6);
    check("swing: out within 0.5 mV of 3.25 V, mV", magnitude(out - inp) < 0.5e-3, (out - inp) * 1e3);
    check("swing: out below SUPPLY - SWING_HIGH", highest <= dut.SUPPLY - dut.SWING_HIGH, highest);
    inp = 3.3;
    measure(inp, 0.5e-3, 60e-6);
    check("swing: out within 0.5 mV of SUPPLY - SWING_HIGH, mV", magnitude(out - (dut.SUPPLY - dut.SWING_HIGH)) < 0.5e-3, (out - (dut.SUPPLY - dut.SWING_HIGH)) * 1e3);
    check("swing: out below SUPPLY - SWING_HIGH at vdd", highest <= dut.SUPPLY - dut.SWING_HIGH, highest);

    // case 6: slew rate in the fast range with the boost at its peak
    speed = 1'b1;
    inp = 0.65;
    wait_for(1.1 * dut.RAMP_UP);
    rest(1e-3);
    start = seconds();
    inp = 2.65;
    crossing(0.65 + 0.8, start, 20e-6, low_time);
    low_boost = dut.boost;
    crossing(0.65 + 1.2, start, 20e-6, high_time);
    slope = 0.4 / (high_time - low_time);
    expected = dut.TAIL_FAST * dut.BOOST_FAST / dut.CAPACITANCE;
    check("slew: boost at peak in the middle of the step", low_boost > 0.99, low_boost);
    check("slew rate over TAIL_FAST*BOOST_FAST/CAPACITANCE", magnitude(slope / expected - 1.0) < 0.1, slope / expected);
    rest(1e-3);

    // case 7: non-finite and unknown inputs
    inp = REST;
    measure(inp, 2e-3, 20e-6);
    inp = $bitstoreal(64'h7ff8_0000_0000_0000);
    wait_for(100e-9);
    inp = REST;
    ibias = $bitstoreal(64'h7ff0_0000_0000_0000);
    wait_for(100e-9);
    ibias = BIAS;
    speed = 1'bx;
    measure(REST, 2e-3, 1.1 * dut.RAMP_DOWN);
    check("nan and unknown inputs: out is a number", out == out, out);
    check("nan and unknown inputs: flag is known", !$isunknown(dut.flag), dut.flag);
    check("unknown speed counts as low power", dut.range == 0.0, dut.range);
    check("nan and unknown inputs: out back within 2 mV, mV", magnitude(out - REST) < 2e-3, (out - REST) * 1e3);
    check("no nan on out and no unknown flag at any sample", broken == 0, broken);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
