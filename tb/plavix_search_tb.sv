// Band search testbench
`timescale 1ns / 1fs

module plavix_search_tb;

  parameter real VDD = 1.8;
  parameter int LIMIT_CYCLES = 4000;
  parameter real FILTER_TAU_S = 3.8e-6;

  localparam real CLK_PERIOD_NS = 31.25;
  localparam real WINDOW_NS = 512 * CLK_PERIOD_NS;

  // Least distance of a placed target from a tie or a bit decision, in counts
  localparam real MARGIN = 3.0;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic en = 1'b1;
  logic [12:0] target = '0;
  logic [3:0] code;
  logic busy, done, range_error;
  logic div_vco, div;
  logic div_running = 1'b1;
  logic div_level = 1'b0;
  real vdd = VDD;
  real vctrl = VDD / 2.0;

  // The bench can take code and hold of the model from the search
  logic manual = 1'b0;
  logic manual_hold = 1'b0;
  logic [3:0] manual_code = '0;
  logic hold;
  logic [3:0] vco_code;

  assign hold = manual ? manual_hold : done;
  assign vco_code = manual ? manual_code : code;

  plavix_vco_model #(.FILTER_TAU_S(FILTER_TAU_S)) vco (
    .en(en), .hold(hold), .code(vco_code), .vctrl(vctrl), .vdd(vdd), .div(div_vco)
  );

  // A stopped VCO holds div at div_level
  assign div = div_running ? div_vco : div_level;

  plavix_search search (
    .clk(clk), .rst_n(rst_n), .start(start), .target(target), .div(div),
    .code(code), .busy(busy), .done(done), .range_error(range_error)
  );

  always #(CLK_PERIOD_NS / 2.0) clk = ~clk;

  int clocks = 0;
  int failures = 0;
  int started_at = 0;
  int reference_cycles;
  string search_name = "reset";

  always @(posedge clk) clocks++;

  // Expected count: div edges over the window, div being f / 8
  function automatic real expected_count(input int band);
    return vco.frequency_mhz(band, vctrl, vdd) * 1.0e-3 * WINDOW_NS / 8.0;
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Target at a fraction of the way from one band's count to the next
  function automatic logic [12:0] between(input int band, input real fraction);
    real low, high;
    low = expected_count(band);
    high = expected_count(band + 1);
    if (magnitude(fraction - 0.5) * (high - low) < MARGIN) begin
      failures++;
      $display("FAIL target between codes %0d and %0d lies on a tie", band, band + 1);
    end
    return $rtoi(low + fraction * (high - low) + 0.5);
  endfunction

  // Codes whose count lies within one count of the nearest
  function automatic logic [15:0] nearest_codes(input logic [12:0] goal);
    real best, distance;
    logic [15:0] mask;
    best = 1.0e9;
    for (int band = 0; band < 16; band++) begin
      distance = magnitude(expected_count(band) - goal);
      if (distance < best) best = distance;
    end
    mask = '0;
    for (int band = 0; band < 16; band++)
      if (magnitude(expected_count(band) - goal) <= best + 1.0) mask[band] = 1'b1;
    return mask;
  endfunction

  // Allowed range_error values: bit 0 for clear, bit 1 for set
  function automatic logic [1:0] range_flags(input logic [12:0] goal);
    real lowest, highest;
    lowest = expected_count(0);
    highest = expected_count(15);
    if (goal < lowest - 1.0 || goal > highest + 1.0) return 2'b10;
    if (goal > lowest + 1.0 && goal < highest - 1.0) return 2'b01;
    return 2'b11;
  endfunction

  // One binary-search decision
  // A target too near the count leaves the decision open, so it counts as a failure of the bench.
  function automatic logic keeps_bit(input int band, input logic [12:0] goal);
    real count;
    count = expected_count(band);
    if (magnitude(count - goal) < MARGIN) begin
      failures++;
      $display("FAIL target %0d lies within %0.1f counts of code %0d", goal, MARGIN, band);
    end
    return count <= goal;
  endfunction

  function automatic string codes_text(input logic [15:0] mask);
    string text;
    text = "";
    for (int band = 0; band < 16; band++) begin
      if (!mask[band]) continue;
      if (text.len() > 0) text = {text, " or "};
      text = {text, $sformatf("%0d", band)};
    end
    return text;
  endfunction

  task automatic fail(input string name, input string reason);
    failures++;
    $display("FAIL %s: %s", name, reason);
  endtask

  // Check that code stands for 16 cycles before done and while done is high
  localparam int HANDOVER_CYCLES = 16;
  int steady_cycles = 0;
  int settle_checks = 0;
  int held_checks = 0;
  logic [3:0] code_last;
  logic done_last = 1'b0;

  always @(negedge clk) begin
    if (code === code_last) steady_cycles++;
    else steady_cycles = 0;
    if (done === 1'b1 && done_last !== 1'b1) begin
      settle_checks++;
      if (steady_cycles < HANDOVER_CYCLES)
        fail(search_name, $sformatf("done rose %0d cycles after a code change, not %0d",
                                    steady_cycles, HANDOVER_CYCLES));
    end else if (done === 1'b1) begin
      held_checks++;
      if (steady_cycles == 0) fail(search_name, $sformatf("code changed to %0d while done was high", code));
    end
    code_last = code;
    done_last = done;
  end

  // Reset applied away from a clock edge, released on a falling edge
  task automatic apply_reset;
    #3 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
  endtask

  // Pulse start for one clock, from a falling edge
  task automatic start_search(input string name, input logic [12:0] goal);
    search_name = name;
    target = goal;
    start = 1'b1;
    started_at = clocks;
    @(negedge clk);
    start = 1'b0;
    if (busy !== 1'b1 || done !== 1'b0) fail(name, "busy and done did not change at start");
  endtask

  // Wait for done within the clock limit, with busy high until then
  task automatic wait_done(input string name, output int cycles);
    logic busy_dropped;
    busy_dropped = 1'b0;
    while (done !== 1'b1 && clocks - started_at < LIMIT_CYCLES) begin
      if (busy !== 1'b1) busy_dropped = 1'b1;
      @(negedge clk);
    end
    cycles = clocks - started_at;
    if (busy_dropped) fail(name, "busy fell before done");
  endtask

  // Wait for a number of code changes, within the clock limit
  task automatic wait_code_changes(input int changes);
    logic [3:0] last;
    last = code;
    while (changes > 0 && clocks - started_at < LIMIT_CYCLES) begin
      @(negedge clk);
      if (code !== last) changes--;
      last = code;
    end
  endtask

  // Judge a finished search, and recover from a hung one by reset
  task automatic judge(input string name, input logic [12:0] goal, input int cycles,
                       input logic [15:0] codes, input logic [1:0] errors);
    string result, allowed;
    int previous_failures;
    previous_failures = failures;
    result = $sformatf("target %0d, code %0d, range_error %0d, %0d clocks",
                       goal, code, range_error, cycles);
    if (done !== 1'b1) begin
      fail(name, $sformatf("no done within %0d clocks (%s)", LIMIT_CYCLES, result));
      apply_reset;
    end else begin
      if (busy !== 1'b0) fail(name, $sformatf("busy still high at done (%s)", result));
      if ($isunknown(code) || !codes[code])
        fail(name, $sformatf("%s, expected code %s", result, codes_text(codes)));
      allowed = "0 or 1";
      if (errors == 2'b10) allowed = "1";
      if (errors == 2'b01) allowed = "0";
      if ($isunknown(range_error) || !errors[range_error])
        fail(name, $sformatf("%s, expected range_error %s", result, allowed));
    end
    if (failures == previous_failures) $display("PASS %s: %s", name, result);
  endtask

  // Whole search against the model's nearest band
  task automatic search_for(input string name, input logic [12:0] goal);
    int cycles;
    start_search(name, goal);
    wait_done(name, cycles);
    judge(name, goal, cycles, nearest_codes(goal), range_flags(goal));
    @(negedge clk);
  endtask

  function automatic logic [15:0] only(input int band);
    return 16'b1 << band;
  endfunction

  // VCO frequency from div over whole periods, from the next rising edge
  task automatic measure_mhz(input int periods, output real f_mhz);
    realtime first;
    @(posedge div_vco);
    first = $realtime;
    repeat (periods) @(posedge div_vco);
    f_mhz = 8.0e3 * periods / ($realtime - first);
  endtask

  // Share of a code step that a frequency has made
  function automatic real step_share(input real f_mhz, input int from, input int to);
    real f_from, f_to;
    f_from = vco.frequency_mhz(from, vctrl, vdd);
    f_to = vco.frequency_mhz(to, vctrl, vdd);
    return (f_mhz - f_from) / (f_to - f_from);
  endfunction

  // Code step on the model with hold high: first-order lag of Rf Cf on I
  // f is not linear in I, so its share of the step after one Rf Cf lies a few points either
  // side of 1 - 1/e (more at code 0). It must match the model's law at the lagged I closely.
  localparam real LAG_TOLERANCE = 0.05;
  localparam real LAW_TOLERANCE = 0.005;
  localparam real FIRST_PERIOD_SHARE = 0.02;

  // Share of the step that the law gives with I lagged for a number of time constants
  function automatic real law_share(input int from, input int to, input real constants);
    real band;
    band = from + (to - from) * (1.0 - $exp(-constants));
    return step_share(vco.frequency_mhz(band, vctrl, vdd), from, to);
  endfunction

  task automatic held_step(input string name, input int from, input int to);
    real tau_ns, period_ns, stepped_at, f_mhz, first, one, five;
    int previous_failures;
    previous_failures = failures;
    tau_ns = FILTER_TAU_S * 1.0e9;
    period_ns = 8.0e3 / vco.frequency_mhz(to, vctrl, vdd);

    // Settle on the first code, then put the filter in
    manual = 1'b1;
    manual_hold = 1'b0;
    manual_code = from;
    #200 manual_hold = 1'b1;
    #200 @(posedge div_vco);

    // Step the code and read f after one and five time constants
    manual_code = to;
    stepped_at = $realtime;
    measure_mhz(1, f_mhz);
    first = step_share(f_mhz, from, to);
    #(stepped_at + tau_ns - 4.0 * period_ns - $realtime);
    measure_mhz(8, f_mhz);
    one = step_share(f_mhz, from, to);
    #(stepped_at + 5.0 * tau_ns - 4.0 * period_ns - $realtime);
    measure_mhz(8, f_mhz);
    five = step_share(f_mhz, from, to);

    if (first > FIRST_PERIOD_SHARE)
      fail(name, $sformatf("%0.1f%% of the step in the first div period", 100.0 * first));
    if (one < 1.0 - $exp(-1.0) - LAG_TOLERANCE || one > 1.0 - $exp(-1.0) + LAG_TOLERANCE)
      fail(name, $sformatf("%0.1f%% of the step after one Rf Cf, not 63.2%% within 5 points", 100.0 * one));
    if (magnitude(one - law_share(from, to, 1.0)) > LAW_TOLERANCE)
      fail(name, $sformatf("%0.2f%% of the step after one Rf Cf, law %0.2f%%", 100.0 * one,
                           100.0 * law_share(from, to, 1.0)));
    if (magnitude(five - law_share(from, to, 5.0)) > LAW_TOLERANCE)
      fail(name, $sformatf("%0.2f%% of the step after five Rf Cf, law %0.2f%%", 100.0 * five,
                           100.0 * law_share(from, to, 5.0)));
    if (failures == previous_failures)
      $display({"PASS %s: %0.2f%% of the step in the first div period, ",
                "%0.2f%% after one Rf Cf (law %0.2f%%), %0.2f%% after five (law %0.2f%%)"},
               name, 100.0 * first, 100.0 * one, 100.0 * law_share(from, to, 1.0), 100.0 * five,
               100.0 * law_share(from, to, 5.0));
  endtask

  // Code step on the model with hold low: the bypassed bias follows at once
  task automatic bypassed_step(input string name, input int from, input int to);
    real f_mhz, share;
    manual = 1'b1;
    manual_hold = 1'b0;
    manual_code = from;
    #200 @(posedge div_vco);
    manual_code = to;
    measure_mhz(1, f_mhz);
    share = step_share(f_mhz, from, to);
    if (share < 0.999 || share > 1.001)
      fail(name, $sformatf("%0.2f%% of the step in the first div period", 100.0 * share));
    else
      $display("PASS %s: %0.2f%% of the step in the first div period", name, 100.0 * share);
  endtask

  // Enable with hold high: the filter stays out until en has been high for 1 us
  task automatic enable_held(input string name, input int from, input int to);
    real f_mhz, share, later;
    int previous_failures;
    previous_failures = failures;
    manual = 1'b1;
    manual_hold = 1'b1;
    manual_code = from;
    #200 en = 1'b0;
    #100 manual_code = to;
    #100 en = 1'b1;
    measure_mhz(8, f_mhz);
    share = step_share(f_mhz, from, to);
    if (share < 0.999 || share > 1.001)
      fail(name, $sformatf("first periods at %0.2f%% of the code set while en was low", 100.0 * share));
    #1500 @(posedge div_vco);
    manual_code = from;
    measure_mhz(1, f_mhz);
    later = step_share(f_mhz, to, from);
    if (later > FIRST_PERIOD_SHARE)
      fail(name, $sformatf("%0.1f%% of a step in the first div period 1.5 us after en", 100.0 * later));
    if (failures == previous_failures)
      $display("PASS %s: %0.2f%% of the code at start, %0.2f%% of a step 1.5 us after en", name,
               100.0 * share, 100.0 * later);
  endtask

  initial begin
    logic [12:0] goal;
    logic [3:0] expected;
    int cycles, previous_failures;

    // Model counts at vctrl = vdd/2
    for (int band = 0; band < 16; band++)
      $display("code %2d: %0.1f counts", band, expected_count(band));

    // Asynchronous reset from an unknown state
    #5 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);

    // Targets nearer each band, then nearer the band above
    for (int band = 0; band < 15; band++) begin
      search_for($sformatf("band %0d, nearer %0d", band, band), between(band, 0.3));
      search_for($sformatf("band %0d, nearer %0d", band, band + 1), between(band, 0.7));
    end

    // Targets on a band's own count
    for (int band = 1; band < 15; band++)
      search_for($sformatf("band %0d, on its count", band), $rtoi(expected_count(band) + 0.5));
    search_for("just above the count at code 0", $rtoi(expected_count(0) + 4.5));
    search_for("just below the count at code 15", $rtoi(expected_count(15) - 3.5));

    // Beyond both ends
    search_for("below the count at code 0", $rtoi(expected_count(0) - 3.5));
    search_for("target 0", 13'd0);
    search_for("above the count at code 15", $rtoi(expected_count(15) + 4.5));
    search_for("target 8191", 13'd8191);

    // VCO disabled during the second window: one decision, then every window times out
    goal = between(3, 0.3);
    expected = {keeps_bit(8, goal), 3'b111};
    start_search("en low", goal);
    wait_code_changes(1);
    repeat (100) @(negedge clk);
    en = 1'b0;
    wait_done("en low", cycles);
    judge("en low", goal, cycles, only(expected), 2'b10);
    en = 1'b1;
    repeat (4) @(negedge clk);
    search_for("after en low", between(3, 0.7));

    // div stuck low and stuck high from the start
    div_running = 1'b0;
    div_level = 1'b0;
    goal = between(7, 0.3);
    start_search("div stuck low", goal);
    wait_done("div stuck low", cycles);
    judge("div stuck low", goal, cycles, only(15), 2'b10);
    @(negedge clk);
    div_level = 1'b1;
    start_search("div stuck high", goal);
    wait_done("div stuck high", cycles);
    judge("div stuck high", goal, cycles, only(15), 2'b10);
    div_running = 1'b1;
    repeat (4) @(negedge clk);
    search_for("after div stuck", between(7, 0.7));

    // div stops after the second window, at whatever level it holds
    goal = between(10, 0.3);
    expected[3] = keeps_bit(8, goal);
    expected[2] = keeps_bit(expected[3] * 8 + 4, goal);
    expected[1:0] = 2'b11;
    start_search("div stops after the second window", goal);
    wait_code_changes(2);
    div_level = div_vco;
    div_running = 1'b0;
    wait_done("div stops after the second window", cycles);
    judge("div stops after the second window", goal, cycles, only(expected), 2'b10);
    div_running = 1'b1;
    repeat (4) @(negedge clk);
    search_for("after div stopped", between(10, 0.7));

    // Reset in the middle of a window
    goal = between(5, 0.7);
    previous_failures = failures;
    start_search("reset mid-search", goal);
    repeat (1000) @(negedge clk);
    #3 rst_n = 1'b0;
    #1;
    if ({code, busy, done, range_error} !== 7'b0)
      fail("reset mid-search", $sformatf("outputs not idle during reset: code %b, busy %b, done %b, range_error %b",
                                         code, busy, done, range_error));
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (20) begin
      @(negedge clk);
      if ({code, busy, done, range_error} !== 7'b0) begin
        fail("reset mid-search", "outputs moved after release with no start");
        break;
      end
    end
    if (failures == previous_failures)
      $display("PASS reset mid-search: target %0d, outputs idle during reset and for 20 clocks after", goal);
    search_for("after reset", between(12, 0.3));

    // Start pulsed while busy and held through done, against a plain search
    goal = between(6, 0.7);
    start_search("plain search", goal);
    wait_done("plain search", reference_cycles);
    judge("plain search", goal, reference_cycles, nearest_codes(goal), range_flags(goal));
    repeat (2) @(negedge clk);
    start_search("start while busy", goal);
    repeat (700) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (reference_cycles - 800) @(negedge clk);
    start = 1'b1;
    wait_done("start while busy", cycles);
    if (cycles > reference_cycles + 4 || cycles < reference_cycles - 4)
      fail("start while busy", $sformatf("took %0d clocks against %0d", cycles, reference_cycles));
    judge("start while busy", goal, cycles, nearest_codes(goal), range_flags(goal));
    repeat (20) begin
      @(negedge clk);
      if (busy !== 1'b0 || done !== 1'b1) begin
        fail("start while busy", "start held through done began a search");
        break;
      end
    end
    start = 1'b0;
    repeat (4) @(negedge clk);

    // Back-to-back: the next start in the clock after done
    goal = between(1, 0.7);
    start_search("back-to-back, first", goal);
    wait_done("back-to-back, first", cycles);
    judge("back-to-back, first", goal, cycles, nearest_codes(goal), range_flags(goal));
    goal = between(13, 0.3);
    start_search("back-to-back, second", goal);
    wait_done("back-to-back, second", cycles);
    judge("back-to-back, second", goal, cycles, nearest_codes(goal), range_flags(goal));

    // Code steps on the model, with the search idle
    held_step("hold high, code 7 to 8", 7, 8);
    held_step("hold high, code 8 to 7", 8, 7);
    held_step("hold high, code 0 to 1", 0, 1);
    bypassed_step("hold low, code 7 to 8", 7, 8);
    bypassed_step("hold low, code 8 to 7", 8, 7);
    enable_held("hold high through enable", 7, 8);
    manual = 1'b0;
    repeat (4) @(negedge clk);
    search_for("after the code steps", between(9, 0.3));

    // Report the code checks
    repeat (2) @(negedge clk);
    $display("done rises checked for a steady code: %0d, cycles checked with done high: %0d",
             settle_checks, held_checks);
    if (settle_checks == 0 || held_checks == 0) fail("code checks", "no done seen");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
