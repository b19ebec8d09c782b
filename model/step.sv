`timescale 1ns/1ps

module step #(
    parameter real SPEED = 1,
    parameter real CAPACITANCE = 0,
    parameter real GM_FAST = 0,
    parameter real GM_LOWPOWER = 0,
    parameter real TAIL_FAST = 0,
    parameter real TAIL_LOWPOWER = 0,
    parameter real BOOST_FAST = 0,
    parameter real BOOST_LOWPOWER = 0,
    parameter real BOOST_GM_FAST = 0,
    parameter real BOOST_GM_LOWPOWER = 0,
    parameter real DEAD_ZONE_FAST = 0,
    parameter real DEAD_ZONE_LOWPOWER = 0,
    parameter real DELAY_FAST = 0,
    parameter real DELAY_LOWPOWER = 0,
    parameter real ATTACK_FAST = 0,
    parameter real ATTACK_LOWPOWER = 0,
    parameter real DECAY_FAST = 0,
    parameter real DECAY_LOWPOWER = 0,
    parameter real GM_OUTPUT_FAST = 0,
    parameter real GM_OUTPUT_LOWPOWER = 0,
    parameter real BOOST_OUTPUT_FAST = 0,
    parameter real BOOST_OUTPUT_LOWPOWER = 0,
    parameter real SUPPLY = 3.3
);
    // same times and levels as model/follower.sp
    localparam real REST = SPEED > 0.5 ? 200e-6 : 400e-6;
    localparam real WINDOW = SPEED > 0.5 ? 60e-6 : 300e-6;
    localparam real LOW = 1.15;
    localparam real HIGH = 2.15;
    localparam real PRINT = 5e-9;

    real inp;
    wire real out;
    real ibias;
    logic speed;
    integer file;

    atrestboost #(
        .CAPACITANCE(CAPACITANCE),
        .GM_FAST(GM_FAST),
        .GM_LOWPOWER(GM_LOWPOWER),
        .TAIL_FAST(TAIL_FAST),
        .TAIL_LOWPOWER(TAIL_LOWPOWER),
        .BOOST_FAST(BOOST_FAST),
        .BOOST_LOWPOWER(BOOST_LOWPOWER),
        .BOOST_GM_FAST(BOOST_GM_FAST),
        .BOOST_GM_LOWPOWER(BOOST_GM_LOWPOWER),
        .DEAD_ZONE_FAST(DEAD_ZONE_FAST),
        .DEAD_ZONE_LOWPOWER(DEAD_ZONE_LOWPOWER),
        .DELAY_FAST(DELAY_FAST),
        .DELAY_LOWPOWER(DELAY_LOWPOWER),
        .ATTACK_FAST(ATTACK_FAST),
        .ATTACK_LOWPOWER(ATTACK_LOWPOWER),
        .DECAY_FAST(DECAY_FAST),
        .DECAY_LOWPOWER(DECAY_LOWPOWER),
        .GM_OUTPUT_FAST(GM_OUTPUT_FAST),
        .GM_OUTPUT_LOWPOWER(GM_OUTPUT_LOWPOWER),
        .BOOST_OUTPUT_FAST(BOOST_OUTPUT_FAST),
        .BOOST_OUTPUT_LOWPOWER(BOOST_OUTPUT_LOWPOWER),
        .LOAD(100e-12), .SUPPLY(SUPPLY)
    ) dut (.inp(inp), .inn(out), .out(out), .ibias(ibias), .speed(speed));

    // edge of 10 ns, as the transistor bench drives it
    task automatic move(input real from, input real to);
        for (int i = 1; i <= 10; i++) begin
            #1 inp = from + (to - from) * i / 10.0;
        end
    endtask

    initial begin
        inp = LOW;
        ibias = 250e-9;
        speed = SPEED > 0.5;
        #(REST * 1e9) move(LOW, HIGH);
        #(WINDOW * 1e9 - 10) move(HIGH, LOW);
        #(WINDOW * 1e9 - 10) $fclose(file);
        $finish;
    end

    initial begin
        file = $fopen("model.dat", "w");
        $fdisplay(file, "time v(drive) v(out)");
        #((REST - 10e-6) * 1e9);
        forever begin
            $fdisplay(file, "%.12e %.9e %.9e", $realtime * 1e-9, inp, out);
            #(PRINT * 1e9);
        end
    end
endmodule
