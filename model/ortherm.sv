// ortherm real-number model

`timescale 1ns/1ps

module ortherm (
  input  wire real VDD,
  input  wire real VDDIO,
  input  wire real TEMP,
  input  logic     TRIP1,
  input  logic     TRIP0,
  input  logic     TRIM3,
  input  logic     TRIM2,
  input  logic     TRIM1,
  input  logic     TRIM0,
  output logic     DISABLE = 1'b1
);

  `include "ortherm_params.svh"

  // Every state starts in its powered-down value, so that DISABLE is known
  // from time 0 whatever the inputs are. DISABLE itself starts asserted, so
  // that a sample taken early in time step 0 never reads a false release. The
  // logic pins count as high only at exactly 1, so x or z on a pin never
  // reaches DISABLE.
  logic hot = 1'b0;
  logic reading = 1'b0;
  logic vdd_above_rise = 1'b0, vdd_below_fall = 1'b1, vdd_good = 1'b0, vdd_ok = 1'b0;
  logic vddio_above_rise = 1'b0, vddio_below_fall = 1'b1, vddio_good = 1'b0, vddio_ok = 1'b0;
  logic core_started = 1'b0;
  logic ready = 1'b0;
  logic released = 1'b0;

  int trim_code;
  int vdd_falls = 0, vdd_detected = 0;
  int vddio_falls = 0, vddio_detected = 0;
  int core_request = 0, core_tick = 0;
  int comparator_request = 0, comparator_tick = 0;
  int release_request = 0, release_tick = 0;

  real x, tap_length, string_per_um, added_length, current_ratio;
  real v_tap, v_ctat, difference;
  real i_vdd, i_vddio;

  // pins
  always_comb trim_code = $signed({TRIM3 === 1'b1, TRIM2 === 1'b1, TRIM1 === 1'b1, TRIM0 === 1'b1});
  assign tap_length = (TRIP1 === 1'b1) ? ((TRIP0 === 1'b1) ? LEN_120 : LEN_100)
                                       : ((TRIP0 === 1'b1) ? LEN_80 : LEN_60);

  // string voltage per um
  assign x = TEMP - 100.0;
  assign string_per_um = PTAT_V0 + PTAT_V1 * x + PTAT_V2 * x * x;

  // trim, additive and proportional
  assign added_length = LEN_TRIM * (7 - trim_code);
  assign current_ratio = 1.0 / (1.0 + PROP_TRIM * (trim_code + 8));

  // tap voltage
  assign v_tap = string_per_um * (tap_length + added_length + LEN_HYS * hot) * current_ratio;

  // CTAT voltage
  assign v_ctat = CTAT_V0 + CTAT_V1 * x + CTAT_V2 * x * x + CTAT_V3 * x * x * x;

  // comparator input with supply term
  assign difference = v_tap - v_ctat + DIFF_PER_VDD * (VDD - 1.2);

  // comparator with offset and hysteresis
  always_comb reading = hot ? !(difference < CMP_OFFSET_V) : (difference > CMP_OFFSET_V);

  // Delay each output change by CMP_DELAY_S. A reading that flips back
  // within the delay is dropped, because only the latest request counts.
  always @(reading) begin
    comparator_request = comparator_request + 1;
    comparator_tick <= #(CMP_DELAY_S * 1s) comparator_request;
  end

  always @(comparator_tick)
    if (comparator_tick == comparator_request) hot = reading;

  // VDD monitor
  always_comb vdd_above_rise = VDD >= VDD_RISE_V;
  always_comb vdd_below_fall = VDD < VDD_FALL_V;

  always @(vdd_above_rise or vdd_below_fall)
    if (vdd_above_rise) vdd_good = 1'b1;
    else if (vdd_below_fall) vdd_good = 1'b0;

  // VDDIO monitor
  always_comb vddio_above_rise = VDDIO >= VDDIO_RISE_V;
  always_comb vddio_below_fall = VDDIO < VDDIO_FALL_V;

  always @(vddio_above_rise or vddio_below_fall)
    if (vddio_above_rise) vddio_good = 1'b1;
    else if (vddio_below_fall) vddio_good = 1'b0;

  // Detect every fall DETECT_TIME_S late, even a dip that has already
  // recovered. Such a dip breaks the release wait once, at its detection,
  // so a short dip can only keep DISABLE asserted longer, never release it.
  always @(vdd_good)
    if (!vdd_good) begin
      vdd_falls = vdd_falls + 1;
      vdd_detected <= #(DETECT_TIME_S * 1s) vdd_falls;
    end else if (vdd_detected == vdd_falls) vdd_ok = 1'b1;

  always @(vdd_detected) begin
    vdd_ok = 1'b0;
    if (vdd_good && vdd_detected == vdd_falls) vdd_ok <= 1'b1;
  end

  always @(vddio_good)
    if (!vddio_good) begin
      vddio_falls = vddio_falls + 1;
      vddio_detected <= #(DETECT_TIME_S * 1s) vddio_falls;
    end else if (vddio_detected == vddio_falls) vddio_ok = 1'b1;

  always @(vddio_detected) begin
    vddio_ok = 1'b0;
    if (vddio_good && vddio_detected == vddio_falls) vddio_ok <= 1'b1;
  end

  // power-up
  always @(vdd_ok) begin
    core_started = 1'b0;
    if (vdd_ok) begin
      core_request = core_request + 1;
      core_tick <= #(START_TIME_S * 1s) core_request;
    end
  end

  always @(core_tick)
    if (core_tick == core_request && vdd_ok) core_started = 1'b1;

  // release filter
  always_comb ready = vdd_ok && vddio_ok && core_started && !hot;

  always @(ready) begin
    released = 1'b0;
    if (ready) begin
      release_request = release_request + 1;
      release_tick <= #(REL_TIME_S * 1s) release_request;
    end
  end

  always @(release_tick)
    if (release_tick == release_request && ready) released = 1'b1;

  // level shifter
  always_comb DISABLE = (VDDIO < 1.0) ? 1'b0 : !released;

  // supply currents
  assign i_vdd = $exp(IVDD_L0 + IVDD_L1 * (TEMP - 27.0) + IVDD_L2 * (TEMP - 27.0) ** 2);
  assign i_vddio = $exp(IVDDIO_L0 + IVDDIO_L1 * (TEMP - 27.0) + IVDDIO_L2 * (TEMP - 27.0) ** 2);

endmodule
