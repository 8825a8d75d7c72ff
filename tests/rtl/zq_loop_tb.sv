// ZQ loop on a behavioural comparator

`timescale 1ns/1ps

module zq_loop_tb;

  localparam real VDD = 1.8;
  localparam real RZQ = 240.0;

  logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic       zq_cmp = 1'b0;
  logic       zq_clk, zq_swap, zq_step;
  logic [5:0] pu_code, pd_code;
  logic       busy, done, fail;
  logic [1:0] cause;

  zq_loop dut (.*);

  always #4 clk = ~clk;

  // Comparator settings of the running case
  real ideal_pu, ideal_pd, offset, noise_sigma;

  // Crossings in codes for the rounding cases, one for each side and swap state
  logic code_mode = 1'b0;
  real  pu_straight, pu_swapped, pd_straight, pd_swapped;
  integer seed = 7;
  integer passed = 0, failed = 0;

  // Replica legs scale as 42 + code, reaching RZQ at the ideal code
  function automatic real leg_ohm(real ideal, logic [5:0] code);
    return RZQ * (42.0 + ideal) / (42.0 + code);
  endfunction

  function automatic real node_volt();
    real up;
    up = leg_ohm(ideal_pu, pu_code);
    if (!zq_step) return VDD * RZQ / (RZQ + up);
    return VDD * leg_ohm(ideal_pd, pd_code) / (up + leg_ohm(ideal_pd, pd_code));
  endfunction

  // Decide on each strobe like the slicer, whose offset flips sign with the swap
  always @(posedge zq_clk) begin
    real difference, noise;
    noise = noise_sigma * $dist_normal(seed, 0, 1000) / 1000.0;
    difference = zq_swap ? (VDD / 2 - node_volt()) : (node_volt() - VDD / 2);
    if (code_mode) #0.5 zq_cmp = code_compare();
    else           #0.5 zq_cmp = (difference + noise > offset);
  end

  // Slicer output that asks for a higher code below the crossing of the running search
  function automatic logic code_compare();
    real  crossing;
    logic raise;
    if (zq_step) crossing = zq_swap ? pd_swapped : pd_straight;
    else         crossing = zq_swap ? pu_swapped : pu_straight;
    raise = (zq_step ? pd_code : pu_code) < crossing;
    return zq_step ? (raise ^ zq_swap) : (!raise ^ zq_swap);
  endfunction

  // Count the strobes at each setting of step, swap and codes
  integer strobes_now = 0;
  integer strobe_counts[$];
  always @(posedge zq_clk) strobes_now++;
  always @(zq_step or zq_swap or pu_code or pd_code) begin
    if (strobes_now != 0) strobe_counts.push_back(strobes_now);
    strobes_now = 0;
  end

  // Note the pull-up code when the pull-down search starts, and count strobes that see another
  logic [5:0] pu_at_step;
  integer     pu_moved = 0;
  always @(posedge zq_step) #1 pu_at_step = pu_code;
  always @(posedge zq_clk) if (zq_step && pu_code != pu_at_step) pu_moved++;

  task automatic check(input string what, input logic ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("  FAIL: %s", what);
    end
  endtask

  task automatic calibrate(input real pu_target, input real pd_target, input real vos, input real sigma);
    ideal_pu    = pu_target;
    ideal_pd    = pd_target;
    offset      = vos;
    noise_sigma = sigma;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(negedge clk);
    fork
      wait (!busy);
      #100000 $display("  time-out");
    join_any
    disable fork;
  endtask

  // Pull-down code that matches the calibrated pull-up leg
  function automatic real pd_ideal_for(logic [5:0] pu);
    return (42.0 + ideal_pd) * (42.0 + pu) / (42.0 + ideal_pu) - 42.0;
  endfunction

  task automatic good_case(input real pu_target, input real pd_target, input real vos, input real sigma,
                           output logic [5:0] pu, output logic [5:0] pd);
    real pd_target_now;
    calibrate(pu_target, pd_target, vos, sigma);
    pd_target_now = pd_ideal_for(pu_code);
    $display("case pu %5.1f pd %5.1f offset %+5.1f mV noise %.1f mV: codes %0d / %0d, done %0d fail %0d",
             pu_target, pd_target, vos * 1e3, sigma * 1e3, pu_code, pd_code, done, fail);
    check("done without fail", done && !fail && cause == 2'd0 && !busy);
    check("pull-up within one step", pu_code >= pu_target - 1.0 && pu_code <= pu_target + 1.0);
    check("pull-down within one step", pd_code >= pd_target_now - 1.0 && pd_code <= pd_target_now + 1.0);
    pu = pu_code;
    pd = pd_code;
  endtask

  task automatic rail_case(input real pu_target, input real pd_target, input logic [1:0] expected);
    calibrate(pu_target, pd_target, 0.0, 0.0);
    $display("case pu %5.1f pd %5.1f: fail %0d cause %0d", pu_target, pd_target, fail, cause);
    check("rail ends in fail with its cause", fail && !done && !busy && cause == expected);
  endtask

  // Trip codes straight and swapped on each side, then the codes the loop must keep
  task automatic rounding_case(input string what, input real pu_a, input real pu_b, input real pd_a, input real pd_b,
                               input logic [5:0] pu_expected, input logic [5:0] pd_expected);
    code_mode   = 1'b1;
    pu_straight = pu_a;
    pu_swapped  = pu_b;
    pd_straight = pd_a;
    pd_swapped  = pd_b;
    pu_moved    = 0;
    calibrate(30.0, 30.0, 0.0, 0.0);
    code_mode = 1'b0;
    $display("case %s: trips %0d/%0d and %0d/%0d, codes %0d / %0d, expected %0d / %0d", what,
             $rtoi($floor(pu_a)), $rtoi($floor(pu_b)), $rtoi($floor(pd_a)), $rtoi($floor(pd_b)),
             pu_code, pd_code, pu_expected, pd_expected);
    check({what, ": done"}, done && !fail);
    check({what, ": pull-up code"}, pu_code == pu_expected);
    check({what, ": pull-down code"}, pd_code == pd_expected);
    check({what, ": pull-up held through the pull-down search"}, pu_moved == 0 && pu_at_step == pu_expected);
  endtask

  task automatic reset_loop();
    @(negedge clk) rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  logic [5:0] pu_minus, pd_minus, pu_zero, pd_zero, pu_plus, pd_plus, pu_any, pd_any;

  initial begin
    $display("reset");
    repeat (3) @(negedge clk);
    check("idle after reset", !busy && !done && !fail && !zq_clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // Offsets of -30, 0 and +30 mV must give the same codes within a step
    $display("spare slicer offset at -30, 0 and +30 mV");
    good_case(26.4, 25.7, -0.030, 0.0, pu_minus, pd_minus);
    good_case(26.4, 25.7,  0.000, 0.0, pu_zero,  pd_zero);
    good_case(26.4, 25.7,  0.030, 0.0, pu_plus,  pd_plus);
    check("offsets agree on the pull-up", (pu_minus > pu_plus ? pu_minus - pu_plus : pu_plus - pu_minus) <= 1);
    check("offsets agree on the pull-down", (pd_minus > pd_plus ? pd_minus - pd_plus : pd_plus - pd_minus) <= 1);
    check("zero offset agrees", pu_zero == pu_minus || pu_zero == pu_plus);

    // Corner-like targets with comparator noise, which the majority vote must ride out. They start
    // from reset, as after power-up, because the direction of a tie follows earlier calibrations.
    $display("corner targets with 1 mV of noise");
    reset_loop();
    good_case(37.2, 42.6,  0.020, 0.001, pu_any, pd_any);
    good_case(17.8, 16.3, -0.020, 0.001, pu_any, pd_any);
    good_case( 4.1, 58.7,  0.010, 0.001, pu_any, pd_any);

    // The slicer strobes every two words while a trial waits, then eight times more
    $display("strobes of each trial");
    strobe_counts.delete();
    good_case(30.0, 30.0, 0.0, 0.0, pu_any, pd_any);
    $display("  %0d trials, %0d strobes in the first, %0d in the first pull-down trial", strobe_counts.size(),
             strobe_counts[0], strobe_counts[12]);
    check("24 trials", strobe_counts.size() == 24);
    for (int n = 0; n < strobe_counts.size(); n++)
      check("strobes of a trial", strobe_counts[n] == (n == 12 ? dut.STEP_SETTLE / 2 + 8 : dut.SETTLE / 2 + 8));

    // Codes out of range
    $display("codes that rail");
    rail_case(75.0, 30.0, 2'd1);
    rail_case(-8.0, 30.0, 2'd1);
    rail_case(30.0, 90.0, 2'd2);
    rail_case(30.0, -9.0, 2'd2);

    // Recover after a failure
    $display("calibrate again after a failure");
    good_case(30.0, 30.0, 0.0, 0.0, pu_any, pd_any);

    // The mean of the two crossings (each trip plus half a code) is kept when it is a whole code,
    // and rounds down and up in turn when it falls halfway, across calibrations until reset
    $display("rounding of the mean, from reset");
    reset_loop();
    rounding_case("whole mean, straight lower", 25.5, 26.5, 30.5, 31.5, 6'd26, 6'd31);
    rounding_case("whole mean, swapped lower",  27.5, 24.5, 33.5, 28.5, 6'd26, 6'd31);
    rounding_case("first tie down, second up",  25.5, 27.5, 30.5, 30.5, 6'd26, 6'd31);
    rounding_case("tie down, swapped lower",    27.5, 25.5, 20.5, 21.5, 6'd26, 6'd21);
    rounding_case("pull-down tie up",           40.5, 41.5, 12.5, 10.5, 6'd41, 6'd12);
    rounding_case("equal trips down",           18.5, 18.5, 15.5, 16.5, 6'd18, 6'd16);
    $display("reset after an odd number of ties");
    reset_loop();
    rounding_case("first tie after reset down", 26.5, 26.5, 22.5, 23.5, 6'd26, 6'd23);
    rounding_case("next tie up",                26.5, 26.5, 22.5, 23.5, 6'd27, 6'd23);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
