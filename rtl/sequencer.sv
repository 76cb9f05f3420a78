// Phase sequencer of the harvester H-bridge, clocked only while clk_req is high.
module sequencer (
  input  logic       clk,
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

  // The outputs are the state register. Each phase is told apart by its own
  // switch and enable pattern, plus to_hold_n where two phases share one, so
  // every output is a flop or one gate whose inputs never move against each
  // other at a clock edge.
  localparam logic [5:0] SETTLE_LOAD = 6'd1;    // the detector times its own input hold
  localparam logic [5:0] CHECK_LOAD  = 6'd16;
  localparam logic [5:0] RESET_LOAD  = 6'd5;
  localparam logic [3:0] INVEST_MAX  = 4'd12;

  logic       reset_n;
  logic       peak_meta, peak_s;
  logic       done_meta, done_s;
  logic       falling_s;
  logic       paired;                           // a peak has been drained since reset
  logic       swappable;                        // a falling flag may still swap the holds
  logic       to_hold_n;                        // swap or dump on its way to HOLD_N
  logic       investing;                        // INVEST, counted from the synchronised trip
  logic [5:0] count;

  // RESET AND SYNCHRONIZERS
  // The reset is released while the clock is stopped, and the first edge
  // after it only moves count[0] (5 to 4), so no reset synchronizer is needed.
  assign reset_n = ~safe;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {peak_s, peak_meta} <= 2'b00;
      {done_s, done_meta} <= 2'b00;
      falling_s           <= 1'b0;
    end else begin
      {peak_s, peak_meta} <= {peak_meta, peak};
      {done_s, done_meta} <= {done_meta, zcs_done};
      falling_s           <= falling;
    end

  // PHASE DECODES
  logic waiting, settled, swap, skip, holding, swapping, draining, counting;
  logic last, before_last, five_or_less;
  logic check_end, drain_end, entering, opening, handing, clamp_p, invest_end, invest_make;
  logic dump_make, dump_overlap, dump_end, dump_break;
  logic invest_zero;

  assign last         = (count == 6'd1);
  assign before_last  = (count == 6'd2);
  assign five_or_less = (count[5:3] == 3'd0) & ~(count[2] & count[1]);

  assign waiting     = det_run & ~chg_en;
  assign settled     = holding & ~det_run & last;
  assign swap        = waiting & ~peak_s & falling_s & swappable;
  assign skip        = full & paired;
  assign holding     = nx & ~sax & ~sbx & (say | sby);
  assign swapping    = nx & ~sax & ~sbx & ~say & ~sby;
  assign draining    = ~nx & (sax | sbx & ~to_hold_n);
  assign check_end   = chg_en & last;
  assign drain_end   = zcs_en & ~nx & last;
  assign entering    = zcs_en & nx & ~done_s;
  assign opening     = zcs_en & ~ny & ~investing & done_s;
  assign handing     = sax & ~invest_zero;
  assign clamp_p     = sax & ny & ~say & ~sby;
  assign invest_end  = investing & last;
  assign invest_make = investing & before_last;
  assign dump_make   = to_hold_n & sax & ~sbx;
  assign dump_overlap = to_hold_n & sax & sbx;
  assign dump_end    = to_hold_n & ~sax & last;
  assign dump_break  = to_hold_n & ~nx & ~sbx;
  assign invest_zero = (invest == 4'd0);

  // COUNTER
  // Timed phases count down to 1 from a value loaded in the phase before
  // them, and every untimed phase loads. A skipping check is the one timed
  // phase followed straight by another.
  logic       load;
  logic [5:0] load_value;

  assign counting = holding & ~waiting | ~nx & (sax | sbx) | investing;
  assign load     = ~counting | check_end & skip;

  // The dump runs two clocks short of QUARTER, because damping puts its
  // current zero about two clocks ahead of the drain's CP zero, and SBX must
  // open while the current still flows towards PB.
  always_comb begin
    if (~nx & ~to_hold_n)                       load_value = quarter;
    else if (dump_overlap)                      load_value = (quarter > 6'd3) ? quarter - 6'd2 : 6'd1;
    else if (~ny)                               load_value = {2'b00, (invest > INVEST_MAX) ? INVEST_MAX : invest};
    else if (waiting & peak_s)                  load_value = CHECK_LOAD;
    else                                        load_value = SETTLE_LOAD;
  end

  // STATE REGISTER
  // full_in is sampled once, one clock before the check ends, so the full
  // flop is its own synchronizer and holds its value between checks. FULL
  // is reported at every check but skips a drain only once a peak has been
  // drained, because only a drain sets the free pad at the bottom of its
  // swing. A falling flag moves the hold only before that first drain, and
  // only if it was low when the detector was released, so a flag that stays
  // high through the settle can never swap the holds back and forth.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {sax, sbx, say, sby, nx, ny, pinv} <= 7'b0001110;
      investing                          <= 1'b0;
      {det_run, chg_en, zcs_en}          <= 3'b000;
      to_hold_n                          <= 1'b0;
      paired                             <= 1'b0;
      swappable                          <= 1'b0;
      full                               <= 1'b0;
      count                              <= RESET_LOAD;
    end else begin
      sax       <= sby & ~nx | sax & (~say | investing) | dump_make;
      sbx       <= say & ~nx & ~to_hold_n | dump_make | sbx & ~sby & ~dump_end;
      say       <= say & ~entering & ~swap | clamp_p | invest_make | invest_end
                 | to_hold_n & ~say;
      sby       <= sby & ~entering & ~swap | sbx & opening | swapping & ~to_hold_n;
      nx        <= nx & ~(check_end & ~skip) & ~dump_overlap | drain_end | dump_break;
      ny        <= ny & ~entering | opening & ~handing | invest_make | invest_end;
      pinv      <= (entering & ~ny | opening) & handing | pinv & ~invest_end;
      investing <= opening & handing | investing & ~invest_end;
      det_run   <= settled | chg_en & ~last | waiting & ~swap;
      chg_en    <= waiting & peak_s | chg_en & ~last;
      zcs_en    <= zcs_en & ~((ny | investing) & done_s) | draining & five_or_less;
      to_hold_n <= swap & sby | invest_end | to_hold_n & (sax | sbx);
      paired    <= paired | ~nx;
      swappable <= ~paired & (settled & ~falling_s | swappable & det_run);
      if (chg_en & before_last) full <= full_in;
      count     <= load ? load_value : count - 6'd1;
    end

  // COMBINED OUTPUTS
  // PBAT is requested one clock before the Y switches open, so its driver is
  // armed and closes it as soon as LY has swung; it drops as soon as done_s
  // rises. The detector flags request the clock only out of reset, and
  // FALLING only while it can still swap the holds.
  assign pbat    = entering;
  assign zcs_az  = zcs_en & ~nx;
  assign clk_req = reset_n & (~det_run | chg_en | peak | falling & swappable);

endmodule
