// Self-checking testbench of the controller, with the integrator and comparator taken from the channel's model.
`timescale 1ns / 1ps

module controller_tb;

  localparam int CODE_MAX   = 1023;
  localparam int TRACE_SIZE = CODE_MAX + 1;
  localparam int MAX_CASES  = 16;
  localparam int FRAME_BITS = 20;
  localparam int DONE_LIMIT = 6000;      // clocks, more than a calibration and an overflowed conversion need
  localparam int WATCHDOG_CLOCKS = 200000; // the whole sequence takes about 60,000

  typedef enum int {FROM_MODEL, HELD_LOW, HELD_HIGH} comparator_mode_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       start_raw = 1'b0;
  logic [4:0] tap_sel = 5'd0;
  logic       comp_q = 1'b0;

  logic [4:0] sel;
  logic       sample_en, xfer, evaluate, track, int_reset, cal, busy, done, frame, dout, overflow;

  nowtap_ctrl controller (.*);

  always #20 clk = ~clk;

  // A sequence that waits for an edge that never comes ends here, with no summary, which the bench takes as a failure.
  initial begin
    repeat (WATCHDOG_CLOCKS) @(posedge clk);
    $display("watchdog: the sequence did not finish in %0d clocks", WATCHDOG_CLOCKS);
    $finish;
  end

  // MODEL TRACES
  // A case holds the model's differential integrator output after 0 to 1023 transfers at one input, with the model's
  // own count for it.
  int  cases;
  real threshold;
  real input_mv [MAX_CASES];
  int  model_count [MAX_CASES];
  int  model_overflow [MAX_CASES];
  real trace [MAX_CASES * TRACE_SIZE];

  task automatic load_traces();
    string path;
    int    file, items, count, overflowed;
    real   value;
    if (!$value$plusargs("traces=%s", path)) $fatal(1, "no +traces= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    items = $fscanf(file, "%d %g\n", cases, threshold);
    if (items != 2 || cases < 1 || cases > MAX_CASES) $fatal(1, "garbled header in %s", path);
    for (int c = 0; c < cases; c++) begin
      items = $fscanf(file, "%g %d %d\n", value, count, overflowed);
      if (items != 3) $fatal(1, "garbled case %0d in %s", c, path);
      input_mv[c] = value;
      model_count[c] = count;
      model_overflow[c] = overflowed;
      for (int k = 0; k < TRACE_SIZE; k++) begin
        items = $fscanf(file, "%g\n", value);
        if (items != 1) $fatal(1, "garbled trace %0d of case %0d in %s", k, c, path);
        trace[c * TRACE_SIZE + k] = value;
      end
    end
    $fclose(file);
  endtask

  function automatic int find_case(real millivolts);
    for (int c = 0; c < cases; c++)
      if (input_mv[c] > millivolts - 1e-6 && input_mv[c] < millivolts + 1e-6) return c;
    $fatal(1, "no model case at %g mV", millivolts);
    return 0;
  endfunction

  // INTEGRATOR AND COMPARATOR
  // A transfer is counted when evaluate ends phi2, provided that xfer was open and a sample was taken since the last
  // one. int_reset holds the integrator at its start value. The comparator decides at the s3 rising edge, which is
  // where phasegen gates ck_cmp with ck_eval.
  comparator_mode_t mode = FROM_MODEL;
  int  raw_case = 0;
  int  calibration_case = 0;
  int  transfers = 0;
  bit  sampled = 1'b0;
  int  calibration_transfers = 0;    // transfers made with cal high, for the request checks

  always @(posedge clk) if (sample_en) sampled <= 1'b1;

  always @(posedge evaluate) begin
    if (int_reset) transfers = 0;
    else if (xfer && sampled) begin
      transfers = transfers + 1;
      if (cal) calibration_transfers = calibration_transfers + 1;
    end
    sampled = 1'b0;
  end

  always @(posedge clk) begin
    if (evaluate) begin
      int  index;
      real output_volts;
      index = (cal ? calibration_case : raw_case) * TRACE_SIZE + (transfers > CODE_MAX ? CODE_MAX : transfers);
      output_volts = trace[index];
      case (mode)
        HELD_LOW:  comp_q <= #1 1'b0;
        HELD_HIGH: comp_q <= #1 1'b1;
        default:   comp_q <= #1 output_volts >= threshold;
      endcase
    end
  end

  // FRAME CAPTURE
  // dout changes on the rising edge, so it is read on the falling edge, MSB first.
  logic [FRAME_BITS-1:0] frame_word;
  int  frame_bits = 0;
  int  frames = 0;
  int  dout_outside_frame = 0;
  logic [FRAME_BITS-1:0] last_frame;
  int  last_frame_bits = 0;
  int  done_lag = -1;                // falling edges from the end of the frame to done
  bit  frame_ended = 1'b0;

  always @(negedge clk) begin
    if (frame) begin
      frame_word = {frame_word[FRAME_BITS-2:0], dout};
      frame_bits = frame_bits + 1;
    end else begin
      if (dout) dout_outside_frame = dout_outside_frame + 1;
      if (frame_bits > 0) begin
        last_frame      = frame_word;
        last_frame_bits = frame_bits;
        frames          = frames + 1;
        frame_bits      = 0;
        frame_ended     = 1'b1;
        done_lag        = 0;
      end
      if (frame_ended) begin
        if (done) frame_ended = 1'b0;
        else done_lag = done_lag + 1;
      end
    end
  end

  // SEL AND CAL WATCH
  int  sel_changes = 0;
  int  cal_rises = 0;
  always @(sel) if ($time > 0) sel_changes = sel_changes + 1;
  always @(posedge cal) cal_rises = cal_rises + 1;

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit passed, input string detail);
    checks = checks + 1;
    if (passed) $display("PASS %s", name);
    else begin
      failures = failures + 1;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // STIMULUS
  // Requests come from a microcontroller flip-flop on the same clock, a few ns after its rising edge.
  task automatic request(input bit calibrate, input int tap);
    @(posedge clk);
    #5;
    tap_sel = tap[4:0];
    if (calibrate) start = 1'b1;
    else start_raw = 1'b1;
    @(posedge clk);
    #5;
    start = 1'b0;
    start_raw = 1'b0;
  endtask

  task automatic wait_done(output bit finished);
    finished = 1'b0;
    for (int cycle = 0; cycle < DONE_LIMIT; cycle++) begin
      @(posedge clk);
      if (done && !busy) begin
        finished = 1'b1;
        break;
      end
    end
    @(negedge clk);
    @(negedge clk);
  endtask

  task automatic wait_warm();
    for (int cycle = 0; cycle < 200 && busy; cycle++) @(posedge clk);
    @(posedge clk);
  endtask

  task automatic expect_frame(input string name, input bit finished, input int ncal, input int nraw,
                              input bit overflowed, input int frames_before);
    logic [FRAME_BITS-1:0] wanted;
    wanted = {ncal[9:0], nraw[9:0]};
    check(name, finished && frames == frames_before + 1 && last_frame == wanted && overflow == overflowed,
          $sformatf("done %0d, frames %0d, got Ncal %0d Nraw %0d overflow %0d, model Ncal %0d Nraw %0d overflow %0d",
                    finished, frames - frames_before, last_frame[19:10], last_frame[9:0], overflow, ncal, nraw,
                    overflowed));
  endtask

  // CYCLE WINDOWS
  // sample_en, xfer, evaluate and track at the eight half clocks of a cycle, from the s0 rising edge.
  localparam logic [31:0] WINDOWS = {4'b0101, 4'b0101, 4'b0101, 4'b0100, 4'b0100, 4'b0110, 4'b1010, 4'b1001};

  task automatic check_windows(input int cycles);
    int wrong;
    wrong = 0;
    @(negedge sample_en);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      for (int half = 0; half < 8; half++) begin
        #19;
        if ({sample_en, xfer, evaluate, track} !== WINDOWS[31 - 4 * half -: 4]) wrong = wrong + 1;
        #1;
      end
    end
    check("windows", wrong == 0, $sformatf("%0d of %0d half clocks wrong", wrong, 8 * cycles));
  endtask

  // int_reset must fall on an s3 edge, where sample_en rises and xfer has closed, and hold the integrator for two
  // whole cycles after it rises or after a request is taken, whichever comes later.
  int release_wrong = 0;
  int releases = 0;
  realtime reset_rise = 0;
  realtime request_taken = 0;
  realtime shortest_reset = 1e9;
  always @(posedge int_reset) reset_rise = $realtime;
  always @(posedge busy) request_taken = $realtime;
  always @(negedge int_reset) begin
    realtime held;
    held = $realtime - (reset_rise > request_taken ? reset_rise : request_taken);
    if (held < shortest_reset) shortest_reset = held;
    #1;
    releases = releases + 1;
    if (!(sample_en && !xfer && clk)) release_wrong = release_wrong + 1;
  end

  // phasegen opens phi2 as soon as xfer is high and phi1 is low, so track must never open while xfer is high.
  int track_over_xfer = 0;
  int track_opens = 0;
  always @(posedge track) begin
    track_opens = track_opens + 1;
    if (xfer !== 1'b0) track_over_xfer = track_over_xfer + 1;
  end

  // SEQUENCES
  initial begin
    bit finished;
    int frames_before, cal_before, changes_before;
    string name;
    int zero, ten, minus_twenty;

    load_traces();
    zero = find_case(0.0);
    ten = find_case(10.0);
    minus_twenty = find_case(-20.0);
    calibration_case = zero;

    // Warm-up: a request while busy is high is dropped
    #3;
    rst_n = 1'b0;
    #50;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    request(1'b1, 7);
    wait_warm();
    repeat (12) @(posedge clk);
    check("request_in_warmup_ignored", !busy && !cal && cal_rises == 0 && frames == 0,
          $sformatf("busy %0d cal %0d cal rises %0d frames %0d", busy, cal, cal_rises, frames));

    // Raw conversion with no calibration stored
    raw_case = ten;
    frames_before = frames;
    request(1'b0, 4);
    wait_done(finished);
    expect_frame("start_raw_without_calibration", finished, CODE_MAX, model_count[ten], 1'b0, frames_before);

    // Calibration and raw conversion at every model input
    for (int c = 0; c < cases; c++) begin
      raw_case = c;
      frames_before = frames;
      fork
        request(1'b1, 2 * c + 1);
        if (c == 1) check_windows(6);
      join
      wait_done(finished);
      if (input_mv[c] < 0) name = $sformatf("counts_minus_%0gmv", -input_mv[c]);
      else name = $sformatf("counts_%0gmv", input_mv[c]);
      expect_frame(name, finished, model_count[zero], model_count[c],
                   model_overflow[c], frames_before);
      if (c == 1)
        check("frame_length", last_frame_bits == FRAME_BITS && done_lag == 0 && dout_outside_frame == 0,
              $sformatf("%0d bits, done %0d falling edges after the frame, %0d dout highs outside it",
                        last_frame_bits, done_lag, dout_outside_frame));
    end

    // Overflow at -20 mV with the stored calibration
    raw_case = minus_twenty;
    frames_before = frames;
    request(1'b0, 9);
    wait_done(finished);
    expect_frame("overflow_minus_20mv", finished, model_count[zero], CODE_MAX, 1'b1, frames_before);

    // comp_q held low and held high
    mode = HELD_LOW;
    raw_case = ten;
    frames_before = frames;
    request(1'b0, 9);
    wait_done(finished);
    expect_frame("overflow_comp_q_low", finished, model_count[zero], CODE_MAX, 1'b1, frames_before);
    mode = HELD_HIGH;
    frames_before = frames;
    request(1'b0, 9);
    wait_done(finished);
    expect_frame("comp_q_high", finished, model_count[zero], 0, 1'b0, frames_before);
    mode = FROM_MODEL;

    // A request while busy leaves the running conversion alone
    raw_case = ten;
    frames_before = frames;
    request(1'b0, 12);
    changes_before = sel_changes;
    cal_before = cal_rises;
    repeat (100) @(posedge clk);
    request(1'b1, 30);
    repeat (10) @(posedge clk);
    request(1'b0, 31);
    wait_done(finished);
    expect_frame("request_while_busy_frame", finished, model_count[zero], model_count[ten], 1'b0, frames_before);
    repeat (40) @(posedge clk);
    check("request_while_busy_dropped",
          sel == 5'd12 && sel_changes == changes_before && cal_rises == cal_before && !busy && frames == frames_before + 1,
          $sformatf("sel %0d, %0d sel changes, %0d cal rises, busy %0d, %0d frames", sel, sel_changes - changes_before,
                    cal_rises - cal_before, busy, frames - frames_before));

    // A raw conversion at a new tap code reuses the stored Ncal
    calibration_case = ten;         // a calibration run now would give a different Ncal
    frames_before = frames;
    cal_before = cal_rises;
    calibration_transfers = 0;
    raw_case = zero;
    request(1'b0, 27);
    wait_done(finished);
    expect_frame("start_raw_stored_ncal_frame", finished, model_count[zero], model_count[zero], 1'b0, frames_before);
    check("start_raw_stored_ncal_no_calibration", sel == 5'd27 && cal_rises == cal_before && calibration_transfers == 0,
          $sformatf("sel %0d, %0d cal rises, %0d calibration transfers", sel, cal_rises - cal_before,
                    calibration_transfers));
    calibration_case = zero;

    // Reset in the middle of a conversion
    raw_case = ten;
    request(1'b1, 3);
    repeat (300) @(posedge clk);
    #7;
    rst_n = 1'b0;
    #3;
    check("reset_mid_conversion_outputs",
          busy === 1'b1 && int_reset === 1'b1 && cal === 1'b0 && done === 1'b0 && frame === 1'b0 && dout === 1'b0 &&
          overflow === 1'b0 && sample_en === 1'b0 && xfer === 1'b0 && evaluate === 1'b0 && track === 1'b0 &&
          sel === 5'd0,
          $sformatf("busy %b int_reset %b cal %b done %b frame %b dout %b overflow %b windows %b%b%b%b sel %0d", busy,
                    int_reset, cal, done, frame, dout, overflow, sample_en, xfer, evaluate, track, sel));
    repeat (2) @(posedge clk);
    #7;
    rst_n = 1'b1;
    wait_warm();
    frames_before = frames;
    request(1'b0, 3);
    wait_done(finished);
    expect_frame("reset_clears_calibration", finished, CODE_MAX, model_count[ten], 1'b0, frames_before);
    frames_before = frames;
    request(1'b1, 3);
    wait_done(finished);
    expect_frame("counts_after_reset", finished, model_count[zero], model_count[ten], 1'b0, frames_before);

    check("int_reset_release_on_s3", releases > 0 && release_wrong == 0,
          $sformatf("%0d of %0d releases off the s3 edge", release_wrong, releases));
    check("track_opens_with_xfer_closed", track_opens > 0 && track_over_xfer == 0,
          $sformatf("xfer high at %0d of %0d track openings", track_over_xfer, track_opens));
    check("int_reset_two_cycles", releases > 0 && shortest_reset >= 319.0,
          $sformatf("int_reset held %0g ns at the shortest", shortest_reset));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
