// ortherm trip probe
`timescale 1ns/1ps

module trip_probe;
  `include "ortherm_params.svh"

  localparam real STEP_C = 0.01;
  localparam real LOWEST_C = -40.0;
  localparam real HIGHEST_C = 175.0;
  localparam real BELOW_SETTING_C = 60.0;
  localparam real VDD_NOMINAL = 1.2;
  // A step outlasts the comparator's delay and the release filter, so DISABLE
  // settles within the step that crosses the threshold and reads no lag.
  localparam real DWELL_NS = 1.5e9 * (CMP_DELAY_S + REL_TIME_S) + 1e3;
  localparam real POWER_UP_NS = 1.0e9 * (START_TIME_S + REL_TIME_S + DETECT_TIME_S) + 1e4;
  localparam integer MAX_STEPS = 25000;

  real vdd = 0.0;
  real vddio = 0.0;
  real temp = 25.0;
  real vddio_nominal = 3.3;
  logic trip1 = 1'b0, trip0 = 1'b0;
  logic trim3 = 1'b0, trim2 = 1'b0, trim1 = 1'b0, trim0 = 1'b0;
  wire disable_line;
  integer failures = 0;

  ortherm dut (.VDD(vdd), .VDDIO(vddio), .TEMP(temp), .TRIP1(trip1), .TRIP0(trip0), .TRIM3(trim3),
               .TRIM2(trim2), .TRIM1(trim1), .TRIM0(trim0), .DISABLE(disable_line));

  task automatic probe(input integer setting, input logic [1:0] bits);
    real start_c, trip_c, release_c;
    integer steps;
    {trip1, trip0} = bits;
    start_c = setting - BELOW_SETTING_C;
    if (start_c < LOWEST_C) start_c = LOWEST_C;
    temp = start_c;

    // wait for release on the cold side
    #(DWELL_NS);
    steps = 0;
    while (disable_line !== 1'b0 && steps < 100) begin
      #(POWER_UP_NS);
      steps = steps + 1;
    end
    if (disable_line !== 1'b0) begin
      $display("error: the %0d C setting does not release at %.2f C", setting, start_c);
      failures = failures + 1;
      return;
    end
    $display("probe: %0d C setting, rising from %.2f C", setting, start_c);

    // rise until DISABLE asserts
    steps = 0;
    while (disable_line !== 1'b1 && temp < HIGHEST_C && steps < MAX_STEPS) begin
      temp = temp + STEP_C;
      #(DWELL_NS);
      steps = steps + 1;
    end
    if (disable_line !== 1'b1) begin
      $display("error: the %0d C setting does not trip below %.2f C", setting, temp);
      failures = failures + 1;
      return;
    end
    trip_c = temp;

    // fall until DISABLE releases
    steps = 0;
    while (disable_line !== 1'b0 && temp > LOWEST_C && steps < MAX_STEPS) begin
      temp = temp - STEP_C;
      #(DWELL_NS);
      steps = steps + 1;
    end
    if (disable_line !== 1'b0) begin
      $display("error: the %0d C setting does not release above %.2f C", setting, temp);
      failures = failures + 1;
      return;
    end
    release_c = temp;
    $display("trip%0d_c = %.3f", setting, trip_c);
    $display("release%0d_c = %.3f", setting, release_c);
  endtask

  initial begin
    if ($value$plusargs("vddio=%f", vddio_nominal)) $display("probe: VDDIO %.2f V", vddio_nominal);

    // power up at code 0, then let the start-up and the release filter run out
    #1000;
    vdd = VDD_NOMINAL;
    vddio = vddio_nominal;
    #(POWER_UP_NS);

    // every setting
    probe(60, 2'b00);
    probe(80, 2'b01);
    probe(100, 2'b10);
    probe(120, 2'b11);
    if (failures != 0) $fatal(1, "%0d settings failed", failures);
    $finish;
  end
endmodule
