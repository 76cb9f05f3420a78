// Phase sequencer of the harvester H-bridge, clocked only while clk_req is high.
module sequencer (
  input  logic       clk,
  input  logic       en,
  input  logic       safe,
  input  logic       peak,
  input  logic       falling,
  input  logic       zcs_done,
  input  logic       full_in,
  input  logic [3:0] invest,
  input  logic [5:0] quarter,
  output logic       sax,
  output logic       sbx,
  output logic       say,
  output logic       sby,
  output logic       nx,
  output logic       ny,
  output logic       pbat,
  output logic       pinv,
  output logic       det_run,
  output logic       zcs_az,
  output logic       zcs_en,
  output logic       chg_en,
  output logic       clk_req,
  output logic       full
);

  // STATES
  typedef enum logic [5:0] {
    HOLD_P_SETTLE, HOLD_P_WAIT, HOLD_P_CHECK, HOLD_P_REARM,
    SWAP_TO_N,
    DRAIN_P_BREAK, DRAIN_P, DRAIN_P_AZ, DRAIN_P_MAKE,
    DELIVER_P, DELIVER_P_OPEN, DELIVER_P_CLAMP,
    HOLD_N_MAKE, INVEST_BREAK, INVEST, DUMP_MAKE, DUMP, DUMP_BREAK,
    HOLD_N_SETTLE, HOLD_N_WAIT, HOLD_N_CHECK, HOLD_N_REARM,
    SWAP_TO_P,
    DRAIN_N_BREAK, DRAIN_N, DRAIN_N_AZ, DRAIN_N_MAKE,
    DELIVER_N, DELIVER_N_OPEN, DELIVER_N_CLAMP
  } state_t;

  localparam logic [5:0] SETTLE_CLOCKS = 6'd4;
  localparam logic [5:0] CHECK_CLOCKS  = 6'd16;
  localparam logic [5:0] AZ_CLOCKS     = 6'd4;
  localparam logic [3:0] INVEST_MAX    = 4'd12;

  state_t     state, state_next;
  logic [5:0] ticks;
  logic       reset_n, reset_meta, reset_sync;
  logic       peak_meta, peak_s;
  logic       falling_meta, falling_s;
  logic       done_meta, done_s;
  logic       full_meta, full_s;
  logic       paired;               // a peak has been drained since reset
  logic       request;              // registered part of clk_req

  // RESET AND SYNCHRONIZERS
  assign reset_n = en & ~safe;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {reset_sync, reset_meta} <= 2'b00;
    else          {reset_sync, reset_meta} <= {reset_meta, 1'b1};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {peak_s, peak_meta}       <= 2'b00;
      {falling_s, falling_meta} <= 2'b00;
      {done_s, done_meta}       <= 2'b00;
      {full_s, full_meta}       <= 2'b00;
    end else begin
      {peak_s, peak_meta}       <= {peak_meta, peak};
      {falling_s, falling_meta} <= {falling_meta, falling};
      {done_s, done_meta}       <= {done_meta, zcs_done};
      {full_s, full_meta}       <= {full_meta, full_in};
    end

  // PHASE LENGTHS
  logic [5:0] drain_clocks, dump_clocks, invest_clocks;
  logic       at_end;

  assign drain_clocks  = (quarter > 6'd5) ? quarter - AZ_CLOCKS : 6'd1;
  assign dump_clocks   = (quarter != 6'd0) ? quarter : 6'd1;
  assign invest_clocks = {2'b00, (invest > INVEST_MAX) ? INVEST_MAX : invest};

  always_comb begin
    case (state)
      HOLD_P_SETTLE, HOLD_N_SETTLE,
      HOLD_P_REARM, HOLD_N_REARM:   at_end = (ticks == SETTLE_CLOCKS - 6'd1);
      HOLD_P_CHECK, HOLD_N_CHECK:   at_end = (ticks == CHECK_CLOCKS - 6'd1);
      DRAIN_P, DRAIN_N:             at_end = (ticks == drain_clocks - 6'd1);
      DRAIN_P_AZ, DRAIN_N_AZ:       at_end = (ticks == AZ_CLOCKS - 6'd1);
      INVEST:                       at_end = (ticks == invest_clocks - 6'd1);
      DUMP:                         at_end = (ticks == dump_clocks - 6'd1);
      default:                      at_end = 1'b1;
    endcase
  end

  // NEXT STATE
  always_comb begin
    state_next = state;
    case (state)
      HOLD_P_SETTLE:   if (at_end) state_next = HOLD_P_WAIT;
      HOLD_P_WAIT:
        if (peak_s)                    state_next = HOLD_P_CHECK;
        else if (falling_s && !paired) state_next = SWAP_TO_N;
        else if (falling_s)            state_next = HOLD_P_REARM;
      HOLD_P_CHECK:
        if (at_end && full_s)  state_next = HOLD_P_REARM;
        else if (at_end)       state_next = DRAIN_P_BREAK;
      HOLD_P_REARM:    if (at_end) state_next = HOLD_P_WAIT;
      SWAP_TO_N:       state_next = HOLD_N_SETTLE;

      DRAIN_P_BREAK:   state_next = DRAIN_P;
      DRAIN_P:         if (at_end) state_next = DRAIN_P_AZ;
      DRAIN_P_AZ:      if (at_end) state_next = DRAIN_P_MAKE;
      DRAIN_P_MAKE:    state_next = DELIVER_P;
      DELIVER_P:       if (done_s) state_next = DELIVER_P_OPEN;
      DELIVER_P_OPEN:  state_next = DELIVER_P_CLAMP;
      DELIVER_P_CLAMP:
        if (invest_clocks == 6'd0) state_next = HOLD_N_MAKE;
        else                       state_next = INVEST_BREAK;
      HOLD_N_MAKE:     state_next = HOLD_N_SETTLE;
      INVEST_BREAK:    state_next = INVEST;
      INVEST:          if (at_end) state_next = DUMP_MAKE;
      DUMP_MAKE:       state_next = DUMP;
      DUMP:            if (at_end) state_next = DUMP_BREAK;
      DUMP_BREAK:      state_next = HOLD_N_SETTLE;

      HOLD_N_SETTLE:   if (at_end) state_next = HOLD_N_WAIT;
      HOLD_N_WAIT:
        if (peak_s)                    state_next = HOLD_N_CHECK;
        else if (falling_s && !paired) state_next = SWAP_TO_P;
        else if (falling_s)            state_next = HOLD_N_REARM;
      HOLD_N_CHECK:
        if (at_end && full_s)  state_next = HOLD_N_REARM;
        else if (at_end)       state_next = DRAIN_N_BREAK;
      HOLD_N_REARM:    if (at_end) state_next = HOLD_N_WAIT;
      SWAP_TO_P:       state_next = HOLD_P_SETTLE;

      DRAIN_N_BREAK:   state_next = DRAIN_N;
      DRAIN_N:         if (at_end) state_next = DRAIN_N_AZ;
      DRAIN_N_AZ:      if (at_end) state_next = DRAIN_N_MAKE;
      DRAIN_N_MAKE:    state_next = DELIVER_N;
      DELIVER_N:       if (done_s) state_next = DELIVER_N_OPEN;
      DELIVER_N_OPEN:  state_next = DELIVER_N_CLAMP;
      DELIVER_N_CLAMP: state_next = HOLD_P_SETTLE;

      default:         state_next = HOLD_P_SETTLE;
    endcase
  end

  // STATE REGISTERS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state  <= HOLD_P_SETTLE;
      ticks  <= 6'd0;
      paired <= 1'b0;
      full   <= 1'b0;
    end else if (reset_sync) begin
      state <= state_next;
      ticks <= (state_next == state) ? ticks + 6'd1 : 6'd0;
      if (state_next == DRAIN_P_BREAK || state_next == DRAIN_N_BREAK) paired <= 1'b1;
      if ((state == HOLD_P_CHECK || state == HOLD_N_CHECK) && at_end) full <= full_s;
    end

  // OUTPUT REGISTERS
  // Outputs are decoded from the next state and registered, so no decoding
  // glitch ever reaches a level shifter and a switch driver.
  logic [12:0] decoded, outputs;

  always_comb begin
    case (reset_sync ? state_next : HOLD_P_SETTLE)
      // sax sbx say sby nx ny pbat pinv _ det_run zcs_az zcs_en chg_en request
      HOLD_P_SETTLE:   decoded = 13'b00011100_00001;
      HOLD_P_WAIT:     decoded = 13'b00011100_10000;
      HOLD_P_CHECK:    decoded = 13'b00011100_10011;
      HOLD_P_REARM:    decoded = 13'b00011100_00001;
      SWAP_TO_N:       decoded = 13'b00001100_00001;
      DRAIN_P_BREAK:   decoded = 13'b00010100_00001;
      DRAIN_P:         decoded = 13'b10010100_00001;
      DRAIN_P_AZ:      decoded = 13'b10010100_01101;
      DRAIN_P_MAKE:    decoded = 13'b10011100_00101;
      DELIVER_P:       decoded = 13'b10001010_00101;
      DELIVER_P_OPEN:  decoded = 13'b10001000_00101;
      DELIVER_P_CLAMP: decoded = 13'b10001100_00001;
      HOLD_N_MAKE:     decoded = 13'b10101100_00001;
      INVEST_BREAK:    decoded = 13'b10001000_00001;
      INVEST:          decoded = 13'b10001001_00001;
      DUMP_MAKE:       decoded = 13'b11101100_00001;
      DUMP:            decoded = 13'b01100100_00001;
      DUMP_BREAK:      decoded = 13'b00100100_00001;
      HOLD_N_SETTLE:   decoded = 13'b00101100_00001;
      HOLD_N_WAIT:     decoded = 13'b00101100_10000;
      HOLD_N_CHECK:    decoded = 13'b00101100_10011;
      HOLD_N_REARM:    decoded = 13'b00101100_00001;
      SWAP_TO_P:       decoded = 13'b00001100_00001;
      DRAIN_N_BREAK:   decoded = 13'b00100100_00001;
      DRAIN_N:         decoded = 13'b01100100_00001;
      DRAIN_N_AZ:      decoded = 13'b01100100_01101;
      DRAIN_N_MAKE:    decoded = 13'b01101100_00101;
      DELIVER_N:       decoded = 13'b01001010_00101;
      DELIVER_N_OPEN:  decoded = 13'b01001000_00101;
      DELIVER_N_CLAMP: decoded = 13'b01011100_00001;
      default:         decoded = 13'b00011100_00001;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) outputs <= 13'b0001110000001;
    else          outputs <= decoded;

  assign {sax, sbx, say, sby, nx, ny, pbat, pinv, det_run, zcs_az, zcs_en, chg_en, request} = outputs;
  assign clk_req = request | peak | falling;

endmodule
