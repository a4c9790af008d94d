// Wake-up sequencer testbench

`timescale 1ns / 1ps

module wake_seq_tb;

  // Output bits, from EN_BIAS down to EN_OUT
  localparam int BiasBit = 4;
  localparam int OscBit = 3;
  localparam int OtaBit = 2;
  localparam int SmpBit = 1;
  localparam int OutBit = 0;

  localparam int OtaEdge = 4;
  localparam int SampleEdge = 6;
  localparam int OutputEdge = 12;
  localparam int RunEdge = 24;

  // Output edges may trail their cause by gate and clock-to-Q delays.
  localparam realtime Tolerance = 10.0;
  localparam realtime ResetSettle = 5.0;
  localparam int RandomStates = 8;

  logic PD;
  logic SCLK;
  logic WCLK;
  wire EN_BIAS, OSC_EN, EN_OTA, SMP, EN_OUT;

  wake_seq dut (
      .PD     (PD),
      .SCLK   (SCLK),
      .WCLK   (WCLK),
      .EN_BIAS(EN_BIAS),
      .OSC_EN (OSC_EN),
      .EN_OTA (EN_OTA),
      .SMP    (SMP),
      .EN_OUT (EN_OUT)
  );

  wire [4:0] outputs = {EN_BIAS, OSC_EN, EN_OTA, SMP, EN_OUT};

  string netlist = "rtl";
  string case_name = "power-up";
  int total_failures = 0;
  int case_failures = 0;
  int unknown_outputs = 0;

  // Sequence model
  logic model_pd = 1'b1;
  logic model_sclk = 1'b0;
  logic model_run = 1'b0;
  logic model_armed = 1'b0;
  int model_edges = 0;
  logic [4:0] expected = 'x;
  realtime expected_time[5];
  int expected_changes[5];
  int seen_changes[5];
  logic model_sclk_at_entry;
  bit checking = 1'b1;

  // Oscillator settings of the current case
  realtime period = 250.0;
  realtime first_edge = 1000.0;
  int clock_edges = 0;

  function automatic string output_name(int index);
    case (index)
      BiasBit: return "EN_BIAS";
      OscBit:  return "OSC_EN";
      OtaBit:  return "EN_OTA";
      SmpBit:  return "SMP";
      default: return "EN_OUT";
    endcase
  endfunction

  function automatic void fail(string message);
    case_failures++;
    total_failures++;
    $display("[%s] FAIL case %s at %0.1f ns: %s", netlist, case_name, $realtime, message);
  endfunction

  // Update the expected outputs and log each change
  function automatic void model_update();
    logic [4:0] next;
    next[BiasBit] = !model_pd;
    next[OscBit] = !model_pd && !model_run;
    next[OtaBit] = !model_pd && model_edges >= OtaEdge;
    next[SmpBit] = !model_pd && (model_run ? (model_armed && model_sclk) : model_edges >= SampleEdge);
    next[OutBit] = !model_pd && model_edges >= OutputEdge;
    for (int i = 0; i < 5; i++) begin
      if (next[i] !== expected[i]) begin
        expected_time[i] = $realtime;
        expected_changes[i]++;
      end
    end
    expected = next;
  endfunction

  function automatic void model_clock();
    if (!model_pd && !model_run) begin
      model_edges++;
      if (model_edges == RunEdge) begin
        model_run = 1'b1;
        model_armed = !model_sclk;
        model_sclk_at_entry = model_sclk;
      end
    end
    model_update();
  endfunction

  // Drive the inputs, model first so that a zero-delay netlist never leads it
  task automatic drive_pd(input logic value);
    model_pd = value;
    if (value) begin
      model_edges = 0;
      model_run = 1'b0;
      model_armed = 1'b0;
    end
    model_update();
    PD = value;
  endtask

  task automatic drive_sclk(input logic value);
    model_sclk = value;
    if (model_run && !value) model_armed = 1'b1;
    model_update();
    SCLK = value;
  endtask

  // Wake oscillator
  // It starts only while OSC_EN is high, gives its first edge after a delay
  // and stops at once when OSC_EN falls, as the relaxation oscillator does.
  initial WCLK = 1'b0;

  always begin : oscillator
    WCLK = 1'b0;
    wait (OSC_EN === 1'b1);
    fork : running
      begin
        #(first_edge);
        forever begin
          model_clock();
          clock_edges++;
          WCLK = 1'b1;
          #(period / 2.0);
          WCLK = 1'b0;
          #(period / 2.0);
        end
      end
      begin
        wait (OSC_EN !== 1'b1);
        disable running;
      end
    join
  end

  // Check every output edge against the model
  logic [4:0] previous = 'x;

  always @(outputs) begin
    for (int i = 0; i < 5; i++) begin
      if (outputs[i] !== previous[i]) begin
        seen_changes[i]++;
        if (checking) begin
          if (outputs[i] !== expected[i])
            fail($sformatf("%s went to %b, model holds %b", output_name(i), outputs[i], expected[i]));
          else if ($realtime - expected_time[i] > Tolerance)
            fail($sformatf("%s went to %b %0.1f ns after its cause", output_name(i), outputs[i],
                           $realtime - expected_time[i]));
        end
      end
    end
    previous = outputs;
    check_known("edge");
  end

  // Sample the outputs each cycle and between edges
  // A mismatch counts once, from its first sample until the output agrees.
  bit [4:0] mismatched = '0;

  task automatic sample_check(string where);
    if (!checking) return;
    for (int i = 0; i < 5; i++) begin
      if ($realtime - expected_time[i] <= Tolerance) continue;
      if (outputs[i] === expected[i]) begin
        mismatched[i] = 1'b0;
      end else if (!mismatched[i]) begin
        mismatched[i] = 1'b1;
        fail($sformatf("%s reads %b at %s, model holds %b", output_name(i), outputs[i], where,
                       expected[i]));
      end
    end
  endtask

  always @(negedge WCLK) sample_check("the clock sample");

  initial begin
    #50;
    forever begin
      sample_check("the periodic sample");
      check_known("sample");
      #100;
    end
  end

  // Reset test: no output may be unknown once PD has been applied
  realtime pd_applied = -1.0;

  always @(posedge PD) if (pd_applied < 0.0) pd_applied = $realtime;

  // Each output counts once for every stretch that it spends unknown.
  bit [4:0] unknown = '0;

  function automatic void check_known(string where);
    if (pd_applied < 0.0 || $realtime - pd_applied < ResetSettle) return;
    for (int i = 0; i < 5; i++) begin
      if (outputs[i] !== 1'bx && outputs[i] !== 1'bz) begin
        unknown[i] = 1'b0;
      end else if (!unknown[i]) begin
        unknown[i] = 1'b1;
        unknown_outputs++;
        $display("[%s] FAIL case %s at %0.1f ns: %s unknown (%b) at %s", netlist, case_name,
                 $realtime, output_name(i), outputs[i], where);
      end
    end
  endfunction

  // Case bookkeeping
  function automatic void clear_changes();
    for (int i = 0; i < 5; i++) begin
      expected_changes[i] = 0;
      seen_changes[i] = 0;
    end
  endfunction

  function automatic void compare_changes();
    for (int i = 0; i < 5; i++) begin
      if (seen_changes[i] != expected_changes[i])
        fail($sformatf("%s changed %0d times, model %0d", output_name(i), seen_changes[i],
                       expected_changes[i]));
    end
    clear_changes();
  endfunction

  task automatic begin_case(string name, realtime clock_period, realtime delay);
    case_name = name;
    case_failures = 0;
    period = clock_period;
    first_edge = delay;
    clear_changes();
    $display("[%s] case %s: started at %0.1f ns, WCLK %0.2f MHz", netlist, name, $realtime,
             1000.0 / clock_period);
  endtask

  task automatic end_case();
    compare_changes();
    if (case_failures == 0) $display("[%s] case %s: passed", netlist, case_name);
    else $display("[%s] case %s: %0d failures", netlist, case_name, case_failures);
  endtask

  // Sequence steps
  task automatic wait_for_run();
    fork : waiting
      begin
        wait (model_run);
        disable waiting;
      end
      begin
        #(first_edge + (RunEdge + 8) * period);
        fail("the model never reached the run step");
        disable waiting;
      end
    join
  endtask

  task automatic wake();
    drive_pd(1'b0);
    wait_for_run();
  endtask

  task automatic power_down();
    drive_pd(1'b1);
    #1000;
  endtask

  task automatic refresh(realtime width);
    drive_sclk(1'b1);
    #(width);
    drive_sclk(1'b0);
  endtask

  function automatic void expect_entry_sclk(logic level);
    if (model_sclk_at_entry !== level)
      fail($sformatf("case set-up: SCLK was %b at run entry, wanted %b", model_sclk_at_entry, level));
  endfunction

  // Plain wake and one refresh 15 us later
  task automatic plain_wake(string name, realtime clock_period, realtime delay);
    begin_case(name, clock_period, delay);
    wake();
    #15000;
    refresh(2000.0);
    #3000;
    power_down();
    end_case();
  endtask

  // SCLK low at run entry: the refresh right after entry is followed whole
  task automatic sclk_low_at_entry();
    begin_case("sclk_low_at_entry", 250.0, 1000.0);
    wake();
    expect_entry_sclk(1'b0);
    #20;
    refresh(2000.0);
    #13000;
    refresh(2000.0);
    #3000;
    power_down();
    end_case();
  endtask

  // SCLK high at run entry: that pulse is skipped whole, the next followed
  task automatic sclk_high_at_entry(string name, realtime rise_before, realtime fall_after);
    realtime entry;
    begin_case(name, 250.0, 1000.0);
    entry = $realtime + first_edge + (RunEdge - 1) * period;
    drive_pd(1'b0);
    #(entry - rise_before - $realtime);
    drive_sclk(1'b1);
    #(rise_before + fall_after);
    drive_sclk(1'b0);
    wait_for_run();
    expect_entry_sclk(1'b1);
    #15000;
    refresh(2000.0);
    #3000;
    power_down();
    end_case();
  endtask

  // Power-down from run, during a refresh, then a second wake
  task automatic power_down_from_run();
    begin_case("power_down_from_run", 250.0, 1000.0);
    wake();
    #5000;
    refresh(2000.0);
    #5000;
    drive_sclk(1'b1);
    #1000;
    drive_pd(1'b1);
    #1000;
    drive_sclk(1'b0);
    #2000;
    wake();
    #5000;
    refresh(2000.0);
    #3000;
    power_down();
    end_case();
  endtask

  // Power-down in the sample step, then a full wake
  task automatic power_down_in_wake();
    begin_case("power_down_in_wake", 250.0, 1000.0);
    drive_pd(1'b0);
    wait (model_edges == SampleEdge + 2);
    #100;
    drive_pd(1'b1);
    #2000;
    wake();
    #5000;
    refresh(2000.0);
    #3000;
    power_down();
    end_case();
  endtask

  // Arbitrary power-up states with PD low
  // The state is forced into every flop and the latch while PD is low. The
  // sequencer must never stop its clock outside the run step, must reach run
  // along legal steps, and must then wake in full after a power-down.
  typedef struct packed {
    logic       armed;
    logic [3:0] count;
    logic [3:0] step;
    logic       released;
    logic       sync_first;
  } state_t;

`ifdef GATE_LEVEL
  `define HOLD_FLOP(cell, value) \
    if (value) force cell .D = 1'b1; else force cell .D = 1'b0; \
    force cell .RESET_B = 1'b1; force cell .CLK = 1'b0;
  `define CLOCK_FLOP(cell) force cell .CLK = 1'b1;
  `define FREE_FLOP(cell) release cell .D; release cell .RESET_B; release cell .CLK;

  // Ports share their nets in simulation, so each forced D must be a net of
  // its own. The latch shares the tie cell with the first synchroniser flop
  // and is set afterwards through its gate alone.
  task deposit(input state_t state);
    `HOLD_FLOP(dut.sync_first_reg, state.sync_first)
    `HOLD_FLOP(dut.released_reg, state.released)
    `HOLD_FLOP(dut.\step[0]_reg , state.step[0])
    `HOLD_FLOP(dut.\step[1]_reg , state.step[1])
    `HOLD_FLOP(dut.\step[2]_reg , state.step[2])
    `HOLD_FLOP(dut.\step[3]_reg , state.step[3])
    `HOLD_FLOP(dut.\count[0]_reg , state.count[0])
    `HOLD_FLOP(dut.\count[1]_reg , state.count[1])
    `HOLD_FLOP(dut.\count[2]_reg , state.count[2])
    `HOLD_FLOP(dut.\count[3]_reg , state.count[3])
    force dut.arming.RESET_B = 1'b0;
    #2;
    `CLOCK_FLOP(dut.sync_first_reg)
    #2;
    `FREE_FLOP(dut.sync_first_reg)
    `FREE_FLOP(dut.released_reg)
    `FREE_FLOP(dut.\step[0]_reg )
    `FREE_FLOP(dut.\step[1]_reg )
    `FREE_FLOP(dut.\step[2]_reg )
    `FREE_FLOP(dut.\step[3]_reg )
    `FREE_FLOP(dut.\count[0]_reg )
    `FREE_FLOP(dut.\count[1]_reg )
    `FREE_FLOP(dut.\count[2]_reg )
    `FREE_FLOP(dut.\count[3]_reg )
    if (state.armed) begin
      force dut.arming.RESET_B = 1'b1;
      force dut.arming.GATE_N = 1'b0;
      #2;
      force dut.arming.GATE_N = 1'b1;
      #1;
    end
    release dut.arming.RESET_B;
    release dut.arming.GATE_N;
    #1;
  endtask
`else
  // The RTL models its asynchronous resets as edges, so the reset flop is
  // set last and the latch is cleared where its reset would hold it.
  task deposit(input state_t state);
    dut.sync_first = state.sync_first;
    dut.released = 1'b1;
    #1;
    dut.step = state.step;
    dut.count = state.count;
    #1;
    dut.released = state.released;
    #1;
    dut.arming.Q = (&dut.step) && (state.armed || !SCLK);
    #1;
  endtask
`endif

  // Classify the outputs as a step: 0 bias to 4 run, -1 for none
  function automatic int output_step();
    case ({EN_BIAS, OSC_EN, EN_OTA, SMP, EN_OUT})
      5'b11000: return 0;
      5'b11100: return 1;
      5'b11110: return 2;
      5'b11111: return 3;
      5'b10101: return 4;
      default:  return -1;
    endcase
  endfunction

  bit free_running = 1'b0;
  int steps[$];
  logic [10:0] states[$];

  // Outside run the clock must run
  // The check waits out the tolerance because a forced state settles
  // through zero-delay gates in any order.
  always @(outputs) begin
    if (free_running && PD === 1'b0 && OSC_EN !== 1'b1 && output_step() != 4) begin
      #(Tolerance);
      if (free_running && PD === 1'b0 && OSC_EN !== 1'b1 && output_step() != 4)
        fail($sformatf("OSC_EN low outside the run step, outputs %b", outputs));
    end
  end

  task automatic recover_from(input state_t state);
    int step_now;
    int edges_before;
    bit seen_bias;
    int current;
    int length;

    $display("[%s] case %s: state armed %b count %0d step %b released %b sync %b", netlist,
             case_name, state.armed, state.count, state.step, state.released, state.sync_first);
    checking = 1'b0;
    free_running = 1'b1;
    steps.delete();
    drive_pd(1'b0);
    deposit(state);
    edges_before = clock_edges;

    // Follow the steps at each clock until run
    fork : following
      begin
        wait (OSC_EN === 1'b0 && EN_BIAS === 1'b1 && EN_OTA === 1'b1 && EN_OUT === 1'b1);
        disable following;
      end
      begin
        forever begin
          @(negedge WCLK);
          if (OSC_EN === 1'b1) steps.push_back(output_step());
        end
      end
      begin
        #(first_edge + 80 * period);
        fail("no run step within 80 cycles of power-up");
        disable following;
      end
    join

    // Steps must be legal and advance or fall back to bias
    for (int i = 0; i < steps.size(); i++) begin
      if (steps[i] < 0) fail($sformatf("illegal outputs after %0d cycles", i + 1));
      else if (i > 0 && steps[i] != steps[i-1] && steps[i] != steps[i-1] + 1 && steps[i] != 0)
        fail($sformatf("outputs jumped from step %0d to %0d", steps[i-1], steps[i]));
    end

    // After bias every step has its full length
    seen_bias = 1'b0;
    current = -1;
    length = 0;
    for (int i = 0; i < steps.size(); i++) begin
      if (steps[i] == current) begin
        length++;
      end else begin
        if (seen_bias && current >= 1 && current <= 3) begin
          if (current == 1 && length != SampleEdge - OtaEdge)
            fail($sformatf("ota step lasted %0d cycles after recovery", length));
          if (current == 2 && length != OutputEdge - SampleEdge)
            fail($sformatf("sample step lasted %0d cycles after recovery", length));
          if (current == 3 && length != RunEdge - OutputEdge)
            fail($sformatf("output step lasted %0d cycles after recovery", length));
        end
        if (steps[i] == 0) seen_bias = 1'b1;
        current = steps[i];
        length = 1;
      end
    end
    if (seen_bias && current == 3 && length != RunEdge - OutputEdge)
      fail($sformatf("output step lasted %0d cycles after recovery", length));

    // The clock stays stopped in run
    step_now = clock_edges;
    #2000;
    if (clock_edges != step_now) fail("WCLK still runs in the run step");
    if (output_step() != 4) fail($sformatf("run step lost, outputs %b", outputs));
    $display("[%s] case %s: run reached after %0d cycles", netlist, case_name,
             clock_edges - edges_before);

    // Power down and wake in full
    free_running = 1'b0;
    drive_pd(1'b1);
    #1000;
    checking = 1'b1;
    clear_changes();
    wake();
    #3000;
    refresh(2000.0);
    #2000;
    power_down();
    compare_changes();
  endtask

  task automatic random_states();
    state_t state;
    int seed = 9;

    begin_case("random_states", 250.0, 1000.0);
    states.push_back({1'b0, 4'd0, 4'b1000, 1'b1, 1'b1});
    states.push_back({1'b1, 4'd7, 4'b1101, 1'b1, 1'b1});
    states.push_back({1'b1, 4'd0, 4'b1111, 1'b1, 1'b1});
    states.push_back({1'b0, 4'd15, 4'b0111, 1'b1, 1'b1});
    states.push_back({1'b1, 4'd3, 4'b1011, 1'b1, 1'b0});
    states.push_back({1'b1, 4'd9, 4'b1101, 1'b0, 1'b1});
    states.push_back({1'b0, 4'd2, 4'b0101, 1'b1, 1'b1});
    for (int i = 0; i < RandomStates; i++) begin
      state = state_t'($random(seed));
      states.push_back(state);
    end
    foreach (states[i]) recover_from(states[i]);
    end_case();
  endtask

  // Run every case
  initial begin
    void'($value$plusargs("netlist=%s", netlist));
    SCLK = 1'b0;
    drive_sclk(1'b0);
    drive_pd(1'b1);
    #1000;
    $display("[%s] reset applied, outputs %b", netlist, outputs);

    plain_wake("wake_4mhz", 250.0, 1000.0);
    plain_wake("wake_1p8mhz", 555.6, 2700.0);
    plain_wake("wake_8p5mhz", 117.6, 500.0);
    sclk_low_at_entry();
    sclk_high_at_entry("sclk_high_at_entry", 1000.0, 1000.0);
    sclk_high_at_entry("sclk_rise_before_entry", 2.0, 2000.0);
    sclk_high_at_entry("sclk_fall_after_entry", 1500.0, 2.0);
    power_down_from_run();
    power_down_in_wake();
    random_states();

    $display("[%s] %0d failures, %0d unknown outputs", netlist, total_failures, unknown_outputs);
    $display("summary failures %0d unknown %0d", total_failures, unknown_outputs);
    $finish(0);
  end

  // Bound the run
  initial begin
    #5ms;
    $display("[%s] FAIL the testbench did not finish", netlist);
    $finish(0);
  end

endmodule
