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
    #0.5 zq_cmp = (difference + noise > offset);
  end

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

    // Corner-like targets with comparator noise, which the majority vote must ride out
    $display("corner targets with 1 mV of noise");
    good_case(37.2, 42.6,  0.020, 0.001, pu_any, pd_any);
    good_case(17.8, 16.3, -0.020, 0.001, pu_any, pd_any);
    good_case( 4.1, 58.7,  0.010, 0.001, pu_any, pd_any);

    // Codes out of range
    $display("codes that rail");
    rail_case(75.0, 30.0, 2'd1);
    rail_case(-8.0, 30.0, 2'd1);
    rail_case(30.0, 90.0, 2'd2);
    rail_case(30.0, -9.0, 2'd2);

    // Recover after a failure
    $display("calibrate again after a failure");
    good_case(30.0, 30.0, 0.0, 0.0, pu_any, pd_any);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
