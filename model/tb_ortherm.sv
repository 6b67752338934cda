// ortherm model testbench

`timescale 1ns/1ps

module tb_ortherm;

  `include "ortherm_params.svh"

  localparam real STEP_C = 0.01;
  localparam real STEP_NS = 100.0;
  localparam real TRIP_TOLERANCE_C = 0.05;
  localparam real EDGE_TOLERANCE_NS = 1.0;
  localparam real VDD_NOMINAL = 1.2;
  localparam real VDDIO_NOMINAL = 3.3;

  real vdd = 0.0, vddio = 0.0, temp = 0.0;
  logic trip1 = 1'b0, trip0 = 1'b0;
  logic trim3 = 1'b0, trim2 = 1'b0, trim1 = 1'b0, trim0 = 1'b0;
  wire disable_line;

  ortherm dut (
    .VDD(vdd), .VDDIO(vddio), .TEMP(temp),
    .TRIP1(trip1), .TRIP0(trip0),
    .TRIM3(trim3), .TRIM2(trim2), .TRIM1(trim1), .TRIM0(trim0),
    .DISABLE(disable_line)
  );

  int passes = 0, failures = 0;

  // check bookkeeping
  task automatic check(input string name, input bit ok, input string figure);
    if (ok) passes = passes + 1;
    else failures = failures + 1;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, figure);
  endtask

  // DISABLE watch
  int unknown_values = 0;
  real last_assert_ns = -1.0, last_release_ns = -1.0;
  int releases = 0;

  always @(disable_line) begin
    if (disable_line === 1'b1) last_assert_ns = $realtime;
    else if (disable_line === 1'b0) begin
      last_release_ns = $realtime;
      releases = releases + 1;
    end else begin
      unknown_values = unknown_values + 1;
      $display("  DISABLE is %b at %.3f us", disable_line, $realtime / 1e3);
    end
  end

  // reference supply monitors
  logic vdd_good = 1'b0, vddio_good = 1'b0;
  real vdd_fell_ns = -1.0, vdd_rose_ns = -1.0, vddio_fell_ns = -1.0, vddio_rose_ns = -1.0;

  always @(vdd)
    if (vdd_good && vdd < VDD_FALL_V) begin
      vdd_good = 1'b0;
      vdd_fell_ns = $realtime;
    end else if (!vdd_good && vdd >= VDD_RISE_V) begin
      vdd_good = 1'b1;
      vdd_rose_ns = $realtime;
    end

  always @(vddio)
    if (vddio_good && vddio < VDDIO_FALL_V) begin
      vddio_good = 1'b0;
      vddio_fell_ns = $realtime;
    end else if (!vddio_good && vddio >= VDDIO_RISE_V) begin
      vddio_good = 1'b1;
      vddio_rose_ns = $realtime;
    end

  // level shifter watch
  int unpowered_errors = 0;
  real first_powered_release_ns = -1.0;

  // Settle 1 ps first, because the model's level shifter follows VDDIO in the same time step.
  always @(disable_line or vddio) begin
    #1ps;
    if (vddio < 1.0 && disable_line !== 1'b0) unpowered_errors = unpowered_errors + 1;
    if (vddio >= 1.0 && disable_line === 1'b0 && first_powered_release_ns < 0.0)
      first_powered_release_ns = $realtime;
  end

  // expected crossing from the parameters
  function automatic real difference(input real t, input int setting, input int code,
                                     input int hot, input real supply);
    real x, length;
    x = t - 100.0;
    case (setting)
      60: length = LEN_60;
      80: length = LEN_80;
      100: length = LEN_100;
      default: length = LEN_120;
    endcase
    return (PTAT_V0 + PTAT_V1 * x + PTAT_V2 * x * x)
           * (length + LEN_TRIM * (7 - code) + LEN_HYS * hot) / (1.0 + PROP_TRIM * (code + 8))
           - (CTAT_V0 + CTAT_V1 * x + CTAT_V2 * x * x + CTAT_V3 * x * x * x)
           + DIFF_PER_VDD * (supply - 1.2);
  endfunction

  function automatic real crossing(input int setting, input int code, input int hot, input real supply);
    real low, high, middle;
    low = -100.0;
    high = 300.0;
    for (int i = 0; i < 60; i++) begin
      middle = 0.5 * (low + high);
      if (difference(middle, setting, code, hot, supply) > CMP_OFFSET_V) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // pin setting
  task automatic select(input int setting, input int code);
    {trip1, trip0} = (setting - 60) / 20;
    {trim3, trim2, trim1, trim0} = code[3:0];
  endtask

  // temperature ramp
  real ramp_start_ns, ramp_from_c, ramp_direction;

  // Round to the nearest step, because the comparator decides only at a step
  // and the model rounds each delay to 1 ps, so an edge less the delay can
  // land just before the step that caused it.
  function automatic real step_temperature(input real decision_ns);
    return ramp_from_c + ramp_direction * STEP_C * $floor((decision_ns - ramp_start_ns) / STEP_NS + 0.5);
  endfunction

  // Ramp the die by STEP_C every STEP_NS until DISABLE reaches level, and
  // return the edge time. Stops after the count of steps to reach to.
  task automatic ramp_until(input real from, input real to, input logic level,
                            output real edge_ns, output bit seen);
    int count;
    count = $rtoi($ceil((to > from ? to - from : from - to) / STEP_C));
    ramp_start_ns = $realtime;
    ramp_from_c = from;
    ramp_direction = to > from ? 1.0 : -1.0;
    temp = from;
    seen = 0;
    edge_ns = -1.0;
    for (int k = 1; k <= count && !seen; k++) begin
      #(STEP_NS);
      temp = from + ramp_direction * k * STEP_C;
      if (disable_line === level) begin
        seen = 1;
        edge_ns = level ? last_assert_ns : last_release_ns;
      end
    end
  endtask

  // Hold a cold die until DISABLE releases, at most for limit_us.
  task automatic wait_release(input real limit_us, output bit released);
    int count;
    count = $rtoi(limit_us);
    released = disable_line === 1'b0;
    for (int k = 0; k < count && !released; k++) begin
      #1us;
      released = disable_line === 1'b0;
    end
  endtask

  // Supply ramp in 10 ns steps; selects VDD (0) or VDDIO (1).
  task automatic ramp_supply(input int which, input real to, input real duration_us);
    real from;
    int count;
    from = which ? vddio : vdd;
    count = $rtoi(duration_us * 100.0);
    if (count < 1) count = 1;
    for (int k = 1; k <= count; k++) begin
      #10ns;
      if (which) vddio = from + (to - from) * k / count;
      else vdd = from + (to - from) * k / count;
    end
  endtask

  // Ramp the die through one trip and, if asked, back through the release.
  task automatic measure(input string name, input int setting, input int code, input real supply,
                         input bit with_release, output real trip_c, output real release_c);
    real expected_trip, expected_release, edge_ns;
    bit seen, released;
    select(setting, code);
    vdd = supply;
    expected_trip = crossing(setting, code, 0, supply);
    expected_release = crossing(setting, code, 1, supply);
    trip_c = 1e9;
    release_c = -1e9;

    // start cold and released
    temp = expected_release - 5.0;
    wait_release((CMP_DELAY_S + REL_TIME_S) * 1e6 + 20.0, released);
    if (!released)
      check({name, " start"}, 0, $sformatf("DISABLE still asserted at %.2f C", temp));

    // rising ramp
    seen = 0;
    if (released) begin
      ramp_until(expected_trip - 2.0, expected_trip + 2.0, 1'b1, edge_ns, seen);
      if (seen) begin
        trip_c = step_temperature(edge_ns - CMP_DELAY_S * 1e9);
        check({name, " trip"}, $abs(trip_c - expected_trip) <= TRIP_TOLERANCE_C,
              $sformatf("%.3f C, expected %.3f C +- %.2f C", trip_c, expected_trip, TRIP_TOLERANCE_C));
      end else
        check({name, " trip"}, 0, $sformatf("no trip up to %.2f C, expected %.3f C", temp, expected_trip));
    end

    // falling ramp, past the release filter's wait
    if (seen && with_release) begin
      ramp_until(trip_c, expected_release - 3.0 - (CMP_DELAY_S + REL_TIME_S) * 1e9 / STEP_NS * STEP_C,
                 1'b0, edge_ns, seen);
      if (seen) begin
        release_c = step_temperature(edge_ns - (CMP_DELAY_S + REL_TIME_S) * 1e9);
        check({name, " release"}, $abs(release_c - expected_release) <= TRIP_TOLERANCE_C,
              $sformatf("%.3f C, expected %.3f C +- %.2f C", release_c, expected_release, TRIP_TOLERANCE_C));
        check({name, " hysteresis"}, trip_c - release_c > 0.0,
              $sformatf("%.3f C, limit > 0 C", trip_c - release_c));
      end else
        check({name, " release"}, 0, $sformatf("no release down to %.2f C, expected %.3f C", temp, expected_release));
    end
  endtask

  // Dip one supply while running cold, and time DISABLE against the reference monitors.
  task automatic brownout(input string name, input int which, input real low);
    real expected_release_ns, delay_us, wait_us, dip_start_ns;
    int releases_before;
    bit released;
    wait_release((START_TIME_S + REL_TIME_S) * 1e6 + 50.0, released);
    check({name, " start"}, released, $sformatf("DISABLE %0d before the dip, limit 0", disable_line));
    releases_before = releases;
    dip_start_ns = $realtime;

    // dip, 1 us edges and 40 us at the low level
    ramp_supply(which, low, 1.0);
    #40us;
    delay_us = (last_assert_ns - (which ? vddio_fell_ns : vdd_fell_ns)) / 1e3;
    check({name, " detection"},
          last_assert_ns > dip_start_ns && delay_us >= 0.0 && delay_us * 1e3 <= (DETECT_TIME_S + CMP_DELAY_S) * 1e9 + EDGE_TOLERANCE_NS,
          $sformatf("DISABLE %.3f us after the fall, limit %.3f us", delay_us, (DETECT_TIME_S + CMP_DELAY_S) * 1e6));
    ramp_supply(which, which ? VDDIO_NOMINAL : VDD_NOMINAL, 1.0);

    // release through the filter
    expected_release_ns = (vdd_rose_ns + START_TIME_S * 1e9 > vddio_rose_ns ? vdd_rose_ns + START_TIME_S * 1e9 : vddio_rose_ns)
                          + REL_TIME_S * 1e9;
    wait_us = (expected_release_ns - $realtime) / 1e3 + 50.0;
    wait_release(wait_us, released);
    check({name, " release"},
          released && releases == releases_before + 1 && $abs(last_release_ns - expected_release_ns) <= EDGE_TOLERANCE_NS,
          $sformatf("%0d release at %.3f us, expected one at %.3f us +- %.3f us",
                    releases - releases_before, last_release_ns / 1e3, expected_release_ns / 1e3, EDGE_TOLERANCE_NS / 1e3));
  endtask

  // Power down, then bring the supplies up in the given order on a die at die_c.
  task automatic power_up(input string name, input bit vddio_first, input real die_c);
    real expected_release_ns;
    bit hot;
    select(100, 0);
    hot = crossing(100, 0, 0, VDD_NOMINAL) < die_c;
    ramp_supply(0, 0.0, 1.0);
    ramp_supply(1, 0.0, 1.0);
    temp = die_c;
    #100us;

    unpowered_errors = 0;
    first_powered_release_ns = -1.0;
    if (vddio_first) begin
      ramp_supply(1, VDDIO_NOMINAL, 20.0);
      #30us;
      ramp_supply(0, VDD_NOMINAL, 20.0);
    end else begin
      ramp_supply(0, VDD_NOMINAL, 20.0);
      #30us;
      ramp_supply(1, VDDIO_NOMINAL, 20.0);
    end
    expected_release_ns = (vdd_rose_ns + START_TIME_S * 1e9 > vddio_rose_ns ? vdd_rose_ns + START_TIME_S * 1e9 : vddio_rose_ns)
                          + REL_TIME_S * 1e9;
    #((START_TIME_S + REL_TIME_S) * 1s + 100us);

    check({name, " unpowered"}, unpowered_errors == 0,
          $sformatf("%0d values other than 0 while VDDIO < 1.0 V, limit 0", unpowered_errors));
    if (hot)
      check({name, " hold"}, first_powered_release_ns < 0.0,
            $sformatf("%0d releases on a hot die in %.0f us, limit 0", first_powered_release_ns >= 0.0,
                      (START_TIME_S + REL_TIME_S) * 1e6 + 100.0));
    else
      check({name, " release"},
            first_powered_release_ns >= 0.0 && $abs(first_powered_release_ns - expected_release_ns) <= EDGE_TOLERANCE_NS,
            $sformatf("first release at %.3f us, expected %.3f us +- %.3f us",
                      first_powered_release_ns / 1e3, expected_release_ns / 1e3, EDGE_TOLERANCE_NS / 1e3));
  endtask

  initial begin : run
    real trip_c, release_c, previous_c, step_c, relative;
    real trips[16];
    bit released;

    // reset, every input at 0
    $display("reset: every input at 0, then both supplies rise together");
    #0;
    if (disable_line !== 1'b0 && disable_line !== 1'b1) unknown_values = unknown_values + 1;
    #10us;
    fork
      ramp_supply(0, VDD_NOMINAL, 50.0);
      ramp_supply(1, VDDIO_NOMINAL, 50.0);
    join
    wait_release((START_TIME_S + REL_TIME_S) * 1e6 + 50.0, released);
    check("reset", unknown_values == 0,
          $sformatf("%0d unknown values on DISABLE from time 0 through the supply rise, limit 0", unknown_values));
    check("reset release", released, $sformatf("DISABLE %b after the supply rise, limit 0", disable_line));

    // supply currents at 27 C
    temp = 27.0;
    #1us;
    relative = dut.i_vdd / $exp(IVDD_L0) - 1.0;
    check("VDD current at 27 C", $abs(relative) < 1e-9, $sformatf("%.4f uA, expected %.4f uA", dut.i_vdd * 1e6, $exp(IVDD_L0) * 1e6));
    relative = dut.i_vddio / $exp(IVDDIO_L0) - 1.0;
    check("VDDIO current at 27 C", $abs(relative) < 1e-9, $sformatf("%.4f uA, expected %.4f uA", dut.i_vddio * 1e6, $exp(IVDDIO_L0) * 1e6));

    // settings at code 0
    $display("settings: trip and release at 1.2 V, code 0, ramps of %.2f C every %.0f ns", STEP_C, STEP_NS);
    for (int setting = 60; setting <= 120; setting += 20)
      measure($sformatf("setting %0d C", setting), setting, 0, VDD_NOMINAL, 1'b1, trip_c, release_c);

    // trim codes at 100 C
    $display("trim: every code at the 100 C setting, 1.2 V");
    for (int code = -8; code <= 7; code++)
      measure($sformatf("code %0d", code), 100, code, VDD_NOMINAL, 1'b0, trips[code + 8], release_c);
    for (int code = -7; code <= 7; code++) begin
      step_c = trips[code + 8] - trips[code + 7];
      check($sformatf("step %0d to %0d", code - 1, code), step_c >= 2.0 && step_c <= 4.0,
            $sformatf("%.3f C, limit 2 to 4 C", step_c));
    end

    // brown-out while running cold
    $display("brown-out: 100 C setting, code 0, die at 27 C");
    select(100, 0);
    temp = 27.0;
    brownout("VDD brown-out", 0, 0.6);
    brownout("VDDIO brown-out", 1, 2.0);

    // power-up, both orders, hot and cold
    $display("power-up: 100 C setting, code 0, 20 us supply ramps 30 us apart");
    power_up("VDD first, cold", 1'b0, 27.0);
    power_up("VDDIO first, cold", 1'b1, 27.0);
    power_up("VDD first, hot", 1'b0, 125.0);
    power_up("VDDIO first, hot", 1'b1, 125.0);

    // whole run
    check("DISABLE known throughout", unknown_values == 0,
          $sformatf("%0d unknown values, limit 0", unknown_values));

    $display("SUMMARY: %0d checks, %0d passed, %0d failed", passes + failures, passes, failures);
    if (failures > 0) $fatal(1, "%0d checks failed", failures);
    $finish;
  end

endmodule
