// ortherm model trip sweep

`timescale 1ns/1ps

module sweep;

  `include "ortherm_params.svh"

  localparam real STEP_C = 0.01;
  localparam real STEP_NS = 100.0;
  localparam int CHORD_STEPS = 50;

  real vdd = 1.2, vddio = 3.3, temp = 0.0;
  logic trip1 = 1'b0, trip0 = 1'b0;
  logic trim3 = 1'b0, trim2 = 1'b0, trim1 = 1'b0, trim0 = 1'b0;
  wire disable_line;

  ortherm dut (
    .VDD(vdd), .VDDIO(vddio), .TEMP(temp),
    .TRIP1(trip1), .TRIP0(trip0),
    .TRIM3(trim3), .TRIM2(trim2), .TRIM1(trim1), .TRIM0(trim0),
    .DISABLE(disable_line)
  );

  int missing = 0;

  // window centre from the parameters
  function automatic real difference(input real t, input int setting, input int code, input real supply);
    real x, length;
    x = t - 100.0;
    case (setting)
      60: length = LEN_60;
      80: length = LEN_80;
      100: length = LEN_100;
      default: length = LEN_120;
    endcase
    return (PTAT_V0 + PTAT_V1 * x + PTAT_V2 * x * x)
           * (length + LEN_TRIM * (7 - code)) / (1.0 + PROP_TRIM * (code + 8))
           - (CTAT_V0 + CTAT_V1 * x + CTAT_V2 * x * x + CTAT_V3 * x * x * x)
           + DIFF_PER_VDD * (supply - 1.2);
  endfunction

  function automatic real crossing(input int setting, input int code, input real supply);
    real low, high, middle;
    low = -100.0;
    high = 300.0;
    for (int i = 0; i < 60; i++) begin
      middle = 0.5 * (low + high);
      if (difference(middle, setting, code, supply) > CMP_OFFSET_V) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // DISABLE watch
  real last_assert_ns = -1.0;
  always @(disable_line) if (disable_line === 1'b1) last_assert_ns = $realtime;

  // One rising ramp through the trip. The trip is the ramp temperature
  // CMP_DELAY_S before DISABLE asserts, and the slope is the chord of the
  // model's comparator input over the last CHORD_STEPS cold steps.
  task automatic measure(input int setting, input int code, input real supply);
    real centre, from, start_ns, trip_c, slope;
    real history[0:1000];
    int count, decision;
    bit seen;
    {trip1, trip0} = (setting - 60) / 20;
    {trim3, trim2, trim1, trim0} = code[3:0];
    vdd = supply;
    centre = crossing(setting, code, supply);
    from = centre - 3.0;

    // settle cold
    temp = centre - 20.0;
    for (int k = 0; k < 200 && disable_line !== 1'b0; k++) #1us;
    if (disable_line !== 1'b0) begin
      $display("NOSTART setting=%0d code=%0d vdd=%.2f", setting, code, supply);
      missing = missing + 1;
    end else begin

      // rising ramp
      count = $rtoi(6.0 / STEP_C + CMP_DELAY_S * 1e9 / STEP_NS) + 10;
      seen = 0;
      start_ns = $realtime;
      for (int k = 0; k <= count && !seen; k++) begin
        temp = from + k * STEP_C;
        #(STEP_NS);
        history[k] = dut.difference;
        seen = disable_line === 1'b1;
      end

      // trip and slope
      decision = $rtoi((last_assert_ns - CMP_DELAY_S * 1e9 - start_ns) / STEP_NS + 0.5);
      if (!seen || decision <= CHORD_STEPS) begin
        $display("NOTRIP setting=%0d code=%0d vdd=%.2f window=%.2f..%.2f", setting, code, supply, from, temp);
        missing = missing + 1;
      end else begin
        trip_c = from + decision * STEP_C;
        slope = (history[decision - 1] - history[decision - 1 - CHORD_STEPS]) / (CHORD_STEPS * STEP_C);
        $display("TRIP setting=%0d code=%0d vdd=%.2f trip=%.3f slope_mv_per_c=%.5f",
                 setting, code, supply, trip_c, slope * 1e3);
      end
    end
  endtask

  initial begin
    real supplies[3];
    supplies[0] = 1.08;
    supplies[1] = 1.2;
    supplies[2] = 1.32;
    $display("sweep: every setting, code and supply, ramps of %.2f C every %.0f ns", STEP_C, STEP_NS);

    // power-up
    #((START_TIME_S + REL_TIME_S) * 1s + 50us);

    for (int setting = 60; setting <= 120; setting += 20) begin
      $display("setting %0d C", setting);
      for (int code = -8; code <= 7; code++)
        for (int i = 0; i < 3; i++) measure(setting, code, supplies[i]);
    end
    $display("SUMMARY: %0d ramps without a trip", missing);
    if (missing > 0) $fatal(1, "%0d ramps without a trip", missing);
    $finish;
  end

endmodule
