// Self-checking testbench of the phase sequencer with a gated clock.
`timescale 1ns / 1ps

module sequencer_tb;

  // SWITCH SETS (sax sbx say sby nx ny pbat pinv)
  localparam logic [7:0] HOLD_P     = 8'b00011100;
  localparam logic [7:0] HOLD_N     = 8'b00101100;
  localparam logic [7:0] SWAP       = 8'b00001100;
  localparam logic [7:0] BREAK_P    = 8'b00010100;
  localparam logic [7:0] DRAIN_P    = 8'b10010100;
  localparam logic [7:0] MAKE_P     = 8'b10011110;
  localparam logic [7:0] DELIVER_P  = 8'b10001010;
  localparam logic [7:0] ARMED_P    = 8'b10001011;
  localparam logic [7:0] OPEN_P     = 8'b10001000;
  localparam logic [7:0] CLAMP_P    = 8'b10001100;
  localparam logic [7:0] TO_HOLD_N  = 8'b10101100;
  localparam logic [7:0] INVEST     = 8'b10001001;
  localparam logic [7:0] INVEST_MAKE = 8'b10101101;
  localparam logic [7:0] DUMP_MAKE  = 8'b10101100;
  localparam logic [7:0] DUMP_JOIN  = 8'b11101100;
  localparam logic [7:0] DUMP       = 8'b01100100;
  localparam logic [7:0] DUMP_BREAK = 8'b00100100;
  localparam logic [7:0] BREAK_N    = 8'b00100100;
  localparam logic [7:0] DRAIN_N    = 8'b01100100;
  localparam logic [7:0] MAKE_N     = 8'b01101110;
  localparam logic [7:0] DELIVER_N  = 8'b01001010;
  localparam logic [7:0] OPEN_N     = 8'b01001000;
  localparam logic [7:0] CLAMP_N    = 8'b01011100;
  localparam integer     ANY        = -1;

  // CLOCKS FROM HOLD ENTRY TO DETECTOR RELEASE
  localparam integer     SETTLE_CLOCKS       = 1;
  localparam integer     RESET_SETTLE_CLOCKS = 5;

  logic       clk = 1'b0;
  logic       safe;                              // unknown until reset, so reset sees an edge
  logic       peak = 1'b0, falling = 1'b0, zcs_done = 1'b0;
  logic       keep_falling = 1'b0;               // falling flag survives the detector reset
  logic       refire_falling = 1'b0;             // falling flag rises again after each release
  logic       storage_full = 1'b0;
  logic [3:0] invest = 4'd0;
  logic [5:0] quarter = 6'd37;
  logic       full_in;
  logic       sax, sbx, say, sby, nx, ny, pbat, pinv;
  logic       det_run, zcs_az, zcs_en, chg_en, clk_req, full;

  sequencer dut (
    .clk, .safe, .peak, .falling, .zcs_done, .full_in, .invest, .quarter,
    .sax, .sbx, .say, .sby, .nx, .ny, .pbat, .pinv,
    .det_run, .zcs_az, .zcs_en, .chg_en, .clk_req, .full
  );

  integer failures = 0;
  integer unknown_outputs = 0;
  logic   checking = 1'b0;

  // GATED CLOCK
  always begin
    wait (clk_req === 1'b1);
    #31.25 clk = 1'b1;
    #31.25 clk = 1'b0;
  end

  // DETECTOR, SENSOR AND COMPARATOR MODELS
  always @(negedge det_run) begin
    peak <= 1'b0;
    if (!keep_falling) falling <= 1'b0;
  end

  always @(posedge det_run)
    if (refire_falling) begin
      #300;
      if (det_run) falling = 1'b1;
    end

  always @(posedge pbat) begin
    #300;
    if (zcs_en) zcs_done = 1'b1;
  end

  always @(negedge zcs_en) zcs_done <= 1'b0;

  assign #100 full_in = chg_en & storage_full;

  // CLOCK REQUEST IN RESET
  always @(posedge clk_req)
    if (safe !== 1'b0) fail("clk_req rose in reset");

  // OUTPUT LOG
  logic [7:0] switches, last_switches;
  logic [7:0] log_set [0:255];
  integer     log_len [0:255];
  integer     log_count = 0, run_length = 0, log_read = 0;
  integer     az_run = 0, chg_run = 0;
  integer     settle_run = 0, settle_expected = SETTLE_CLOCKS;
  integer     clocks = 0, checks = 0, releases = 0;

  assign switches = {sax, sbx, say, sby, nx, ny, pbat, pinv};

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL at %0t: %s (switches %b)", $time, what, switches);
  endtask

  always @(posedge clk) begin
    clocks = clocks + 1;
    #1;
    if (^{switches, det_run, zcs_az, zcs_en, chg_en, clk_req, full} === 1'bx) begin
      unknown_outputs = unknown_outputs + 1;
      $display("UNKNOWN at %0t", $time);
    end

    if (checking) begin
      if (switches !== last_switches) begin
        log_set[log_count] = last_switches;
        log_len[log_count] = run_length;
        log_count = log_count + 1;
        run_length = 1;
      end else begin
        run_length = run_length + 1;
      end
      last_switches = switches;

      // invariants
      // The storage-domain drivers hold PBAT and PINV open until the Y switches are off,
      // so a request may overlap for the one clock that arms them.
      if ((pbat | pinv) & (ny | say | sby) &
          !(switches == MAKE_P || switches == MAKE_N || switches == INVEST_MAKE))
        fail("storage switch with a ground switch");
      if (pbat & pinv & !(switches == ARMED_P)) fail("pbat with pinv");
      if (sax & sbx & !(switches == DUMP_JOIN)) fail("sax with sbx outside the dump join");
      if (pbat & !zcs_en) fail("pbat without zcs_en");
      if (det_run & (sax | sbx)) fail("det_run outside a hold");
      if (zcs_az & !(switches == DRAIN_P || switches == DRAIN_N)) fail("zcs_az outside a drain");

      if (zcs_az) az_run = az_run + 1;
      else if (az_run != 0) begin
        if (az_run != 4) fail($sformatf("zcs_az for %0d clocks", az_run));
        az_run = 0;
      end

      if (chg_en) chg_run = chg_run + 1;
      else if (chg_run != 0) begin
        if (chg_run != 16) fail($sformatf("chg_en for %0d clocks", chg_run));
        chg_run = 0;
        checks = checks + 1;
      end

      if ((switches == HOLD_P || switches == HOLD_N) && !det_run) settle_run = settle_run + 1;
      else if (settle_run != 0) begin
        if (!det_run) fail("hold left before the detector release");
        else if (settle_run != settle_expected)
          fail($sformatf("detector released after %0d clocks, expected %0d", settle_run, settle_expected));
        settle_run = 0;
        settle_expected = SETTLE_CLOCKS;
        releases = releases + 1;
      end
    end
  end

  // HELPERS
  task automatic wait_hold(input string where);
    integer i;
    for (i = 0; i < 2000; i = i + 1) begin
      #100;
      if (det_run === 1'b1 && clk_req === 1'b0) break;
    end
    if (i == 2000) fail({"no hold reached: ", where});
    #500;
  endtask

  task automatic expect_set(input logic [7:0] set, input integer length);
    if (log_read >= log_count)
      fail($sformatf("missing phase %b", set));
    else begin
      if (log_set[log_read] !== set)
        fail($sformatf("phase %0d is %b, expected %b", log_read, log_set[log_read], set));
      else if (length != ANY && log_len[log_read] != length)
        fail($sformatf("phase %b lasted %0d clocks, expected %0d", set, log_len[log_read], length));
    end
    log_read = log_read + 1;
  endtask

  task automatic expect_stopped(input string where);
    integer start;
    start = clocks;
    #10_000;
    if (clocks != start) fail($sformatf("%0d clocks while waiting: %s", clocks - start, where));
    if (clk_req !== 1'b0) fail({"clock requested while waiting: ", where});
    if (det_run !== 1'b1) fail({"detector stopped while waiting: ", where});
  endtask

  task automatic expect_skip(input logic [7:0] set, input string where);
    integer first_check, first_release;
    first_check = checks;
    first_release = releases;
    fire(1'b1);
    wait_hold(where);
    if (checks != first_check + 1 || releases != first_release + 1)
      fail($sformatf("%0d checks and %0d releases: %s", checks - first_check,
                     releases - first_release, where));
    expect_now(set, where);
    if (full !== 1'b1) fail({"full not set: ", where});
  endtask

  task automatic expect_now(input logic [7:0] set, input string where);
    if (switches !== set) fail({"wrong hold: ", where});
    if (log_read != log_count) fail($sformatf("%0d unexpected phases: %s", log_count - log_read, where));
    log_read = log_count;
  endtask

  task automatic drain_n_sequence;
    expect_set(HOLD_N, ANY);
    expect_set(BREAK_N, 1);
    expect_set(DRAIN_N, quarter);
    expect_set(MAKE_N, 1);
    expect_set(DELIVER_N, ANY);
    expect_set(OPEN_N, 1);
    expect_set(CLAMP_N, 1);
    expect_now(HOLD_P, "after DRAIN_N");
  endtask

  task automatic drain_p_sequence(input integer invest_clocks);
    expect_set(HOLD_P, ANY);
    expect_set(BREAK_P, 1);
    expect_set(DRAIN_P, quarter);
    expect_set(MAKE_P, 1);
    if (invest_clocks == 0) begin
      expect_set(DELIVER_P, ANY);
      expect_set(OPEN_P, 1);
      expect_set(CLAMP_P, 1);
      expect_set(TO_HOLD_N, 1);
    end else begin
      expect_set(DELIVER_P, 1);
      expect_set(ARMED_P, ANY);
      expect_set(INVEST, invest_clocks);
      expect_set(INVEST_MAKE, 1);
      expect_set(DUMP_MAKE, 1);
      expect_set(DUMP_JOIN, 1);
      expect_set(DUMP, quarter - 2);
      expect_set(DUMP_BREAK, 1);
    end
    expect_now(HOLD_N, "after DRAIN_P");
  endtask

  task automatic fire(input logic is_peak);
    #2000;
    if (!det_run) fail("detector not running");
    if (is_peak) peak = 1'b1;
    else falling = 1'b1;
  endtask

  // SCENARIOS
  initial begin
    $timeformat(-9, 0, " ns", 0);
    #10 safe = 1'b1;
    #490;
    if (^{switches, det_run, zcs_az, zcs_en, chg_en, clk_req, full} === 1'bx) begin
      unknown_outputs = unknown_outputs + 1;
      $display("UNKNOWN in reset");
    end
    if (switches !== HOLD_P || det_run !== 1'b0 || clk_req !== 1'b0) fail("reset state");

    #300 safe = 1'b0;
    #1;
    if (clk_req !== 1'b1) fail("clk_req not raised by the reset release");
    last_switches = switches;
    settle_run = 1;
    settle_expected = RESET_SETTLE_CLOCKS;
    checking = 1'b1;
    wait_hold("after reset");
    expect_now(HOLD_P, "after reset");

    // falling pads before the first peak: swap holds both ways
    fire(1'b0);
    wait_hold("swap to HOLD_N");
    expect_set(HOLD_P, ANY);
    expect_set(SWAP, 1);
    expect_now(HOLD_N, "after falling");
    fire(1'b0);
    wait_hold("swap to HOLD_P");
    expect_set(HOLD_N, ANY);
    expect_set(SWAP, 1);
    expect_now(HOLD_P, "after second falling");

    // falling flag held through the swap: one swap, then wait for the peak
    keep_falling = 1'b1;
    fire(1'b0);
    wait_hold("swap with a held flag");
    expect_set(HOLD_P, ANY);
    expect_set(SWAP, 1);
    expect_now(HOLD_N, "after held falling");
    if (falling !== 1'b1) fail("falling flag not held");
    expect_stopped("held falling before the first peak");
    expect_now(HOLD_N, "held falling before the first peak");
    keep_falling = 1'b0;

    // first negative drain with the flag still high
    fire(1'b1);
    wait_hold("DRAIN_N");
    drain_n_sequence();

    // falling pad after the first drain is ignored with the clock stopped
    fire(1'b0);
    expect_stopped("falling after the first drain");
    expect_now(HOLD_P, "after ignored falling");

    // positive drain without investment
    fire(1'b1);
    wait_hold("DRAIN_P, invest 0");
    drain_p_sequence(0);

    // falling flag held through a whole transfer and settle
    keep_falling = 1'b1;
    fire(1'b0);
    expect_stopped("falling in HOLD_N");
    fire(1'b1);
    wait_hold("DRAIN_N, held falling");
    drain_n_sequence();
    if (falling !== 1'b1) fail("falling flag not held through the transfer");
    expect_stopped("falling held through the transfer");
    keep_falling = 1'b0;

    // investment of 12 clocks, then a clamped code
    invest = 4'd12;
    fire(1'b1);
    wait_hold("DRAIN_P, invest 12");
    drain_p_sequence(12);

    // falling flag rising again after every release
    refire_falling = 1'b1;
    quarter = 6'd38;
    fire(1'b1);
    wait_hold("DRAIN_N, quarter 38");
    drain_n_sequence();
    expect_stopped("falling after the release");
    if (falling !== 1'b1) fail("falling flag did not rise after the release");
    invest = 4'd15;
    fire(1'b1);
    wait_hold("DRAIN_P, invest 15");
    drain_p_sequence(12);
    expect_stopped("falling after the dump");
    refire_falling = 1'b0;

    // storage full: skip the drain and keep the hold, then resume
    storage_full = 1'b1;
    expect_skip(HOLD_N, "full halt");
    fire(1'b0);
    expect_stopped("falling after a skipped drain");
    expect_now(HOLD_N, "falling after a skipped drain");
    storage_full = 1'b0;
    fire(1'b1);
    wait_hold("DRAIN_N after full");
    if (full !== 1'b0) fail("full not cleared");
    drain_n_sequence();

    // safe during a delivery resets at once, and flags cannot clock the reset
    fire(1'b1);
    wait (pbat === 1'b1);
    #100 safe = 1'b1;
    #1;
    if (switches !== HOLD_P || det_run !== 1'b0) fail("safe did not reset");
    if (clk_req !== 1'b0) fail("clk_req high under safe");
    checking = 1'b0;
    peak = 1'b1;
    falling = 1'b1;
    #100;
    if (clk_req !== 1'b0) fail("clk_req raised by a flag in reset");
    peak = 1'b0;
    falling = 1'b0;

    // storage full from the reset: the first peak is drained, the second skipped
    storage_full = 1'b1;
    #400 safe = 1'b0;
    last_switches = switches;
    log_read = log_count;
    settle_run = 1;
    settle_expected = RESET_SETTLE_CLOCKS;
    checking = 1'b1;
    wait_hold("after safe");
    expect_now(HOLD_P, "after safe");
    fire(1'b1);
    wait_hold("DRAIN_P, full from the reset");
    if (full !== 1'b1) fail("full not read at the first peak");
    drain_p_sequence(12);
    expect_skip(HOLD_N, "skip after the first drain");
    fire(1'b0);
    expect_stopped("falling after the skip");
    expect_now(HOLD_N, "falling after the skip");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #2_000_000;
    $display("FAIL: testbench timeout");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
