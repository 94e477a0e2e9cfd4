// Trim search of the bias reference, three clocks a decision, and background tracking of the held trim.
module sar (
  input  logic       clk,
  input  logic       en,        // low resets the search and clears done
  input  logic       recal,     // rising edge restarts the search
  input  logic       core_ok,   // low resets, like en low
  input  logic       dec,       // high when SENSE lies above VREF
  input  logic       track,     // high keeps testing the trim after done
  input  logic       upd,       // row blanking, high while the trim may step
  output logic [6:0] trim,
  output logic       half,
  output logic       done,
  output logic       ph_rst,
  output logic       ph_pre,
  output logic       ph_amp,
  output logic       ph_lat,
  output logic       wup,       // window sourced into SENSE
  output logic       wdn,       // window sunk from SENSE
  output logic       wide       // window widened to a full unit
);

  localparam logic [6:0] MidCode = 7'd64;
  localparam int unsigned HoldClocks = 3;
  localparam int unsigned RoundStep = 7;

  // Three votes in a row make a step. With a target on a half code the margin to the
  // window's edge is 0.54 mV, and the comparator's noise would have to reach five times
  // its .noise estimate of 33 uV for one false step an hour; with two votes, four times.
  localparam int unsigned TrackVotes = 3;

  // A step waits for the rising edge of UPD unless UPD has been high this long, so the
  // trim never moves after a blanking pulse of up to 33 clocks has ended.
  localparam int unsigned HeldClocks = 32;

  typedef enum logic [1:0] {
    StIdle,
    StHold,
    StSearch,
    StDone
  } state_e;

  // RESET AND SYNCHRONISERS
  // The supplies' flag and the enable reset everything at once; release is
  // synchronised, so a supply dip during or after a search starts a new one.
  logic arst_n;
  logic [1:0] ready_q;
  logic ready;

  assign arst_n = en & core_ok;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) ready_q <= 2'b00;
    else         ready_q <= {ready_q[0], 1'b1};
  end

  assign ready = ready_q[1];

  logic [2:0] recal_q;
  logic recal_rise;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) recal_q <= 3'b000;
    else         recal_q <= {recal_q[1:0], recal};
  end

  assign recal_rise = recal_q[1] & ~recal_q[2];

  logic [1:0] track_q;
  logic [2:0] upd_q;
  logic [5:0] upd_high_q;       // clocks of synchronised UPD, up to HeldClocks
  logic tracking, upd_slot;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      track_q    <= 2'b00;
      upd_q      <= 3'b000;
      upd_high_q <= 6'd0;
    end else begin
      track_q <= {track_q[0], track};
      upd_q   <= {upd_q[1:0], upd};
      if (!upd_q[1])                          upd_high_q <= 6'd0;
      else if (upd_high_q != 6'(HeldClocks)) upd_high_q <= upd_high_q + 6'd1;
    end
  end

  assign tracking = track_q[1];

  // UPDATE SLOT
  // A step lands two to three clocks after UPD rises, and only if the first flop still
  // sees UPD high, so a pulse that no two edges catch gives no step. Held high, UPD
  // gives a slot at every edge until its fall reaches the first flop.
  assign upd_slot = (upd_q[1] & ~upd_q[2] & upd_q[0])
                  | (upd_high_q == 6'(HeldClocks) && upd_q[0]);

  // SEARCH STATE
  // The state keeps its two-bit code instead of a one-hot code from synthesis, so every
  // value of the register is a state with a way out, and a capture missed in a supply or
  // clock glitch cannot leave the search stuck.
  (* fsm_encoding = "none" *) state_e state_q;
  state_e state_d;
  logic [1:0] phase_q, phase_d;   // clock within a decision
  logic [2:0] step_q, step_d;     // 0 to 6: bits 6 to 0, 7: rounding
  logic [6:0] code_q, code_d;
  logic half_q, half_d;
  logic done_q, done_d;
  logic step_up, step_down;       // tracking step at this edge
  logic testing;                  // a tracking test is running

  always_comb begin
    state_d = state_q;
    phase_d = phase_q;
    step_d  = step_q;
    code_d  = code_q;
    half_d  = half_q;
    done_d  = done_q;

    case (state_q)
      StIdle: begin
        state_d = StHold;
        phase_d = 2'd0;
      end

      StHold: begin
        if (phase_q == 2'(HoldClocks - 1)) begin
          state_d = StSearch;
          phase_d = 2'd0;
          step_d  = 3'd0;
        end else begin
          phase_d = phase_q + 2'd1;
        end
      end

      StSearch: begin
        if (phase_q != 2'd2) begin
          phase_d = phase_q + 2'd1;
        end else begin
          phase_d = 2'd0;
          if (step_q != 3'(RoundStep)) begin
            // Register this trial's decision and load the next trial.
            if (dec) code_d[3'd6 - step_q] = 1'b0;
            if (step_q == 3'd6) half_d = 1'b1;
            else                code_d[3'd5 - step_q] = 1'b1;
            step_d = step_q + 3'd1;
          end else begin
            // Rounding: below the target with the half unit in, so round up.
            if (!dec && code_q != 7'd127) code_d = code_q + 7'd1;
            half_d  = 1'b0;
            done_d  = 1'b1;
            state_d = StDone;
          end
        end
      end

      StDone: begin
        phase_d = (testing && phase_q != 2'd2) ? phase_q + 2'd1 : 2'd0;
        if (step_up)   code_d = code_q + 7'd1;
        if (step_down) code_d = code_q - 7'd1;
      end

      default: state_d = StIdle;
    endcase

    if (recal_rise) begin
      state_d = StHold;
      phase_d = 2'd0;
      step_d  = 3'd0;
      code_d  = MidCode;
      half_d  = 1'b0;
      done_d  = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      state_q <= StIdle;
      phase_q <= 2'd0;
      step_q  <= 3'd0;
      code_q  <= MidCode;
      half_q  <= 1'b0;
      done_q  <= 1'b0;
    end else if (!ready) begin
      state_q <= StIdle;
      phase_q <= 2'd0;
      step_q  <= 3'd0;
      code_q  <= MidCode;
      half_q  <= 1'b0;
      done_q  <= 1'b0;
    end else begin
      state_q <= state_d;
      phase_q <= phase_d;
      step_q  <= step_d;
      code_q  <= code_d;
      half_q  <= half_d;
      done_q  <= done_d;
    end
  end

  // TRACKER
  // Every tracker register is cleared outside the done state, so the search and a
  // restart clear the last step's direction, and no value is stuck.
  logic wup_q, wup_d;
  logic wdn_q, wdn_d;
  logic wide_q, wide_d;
  logic [1:0] votes_q, votes_d;                 // votes in a row for the running test's direction
  logic pending_up_q, pending_up_d;
  logic pending_down_q, pending_down_d;
  logic last_up_q, last_up_d;                   // direction of the last step
  logic last_down_q, last_down_d;
  logic discard_q, discard_d;                   // the running test follows a change of the trim
  logic vote, next_up;

  assign testing = wup_q | wdn_q;
  assign vote = wup_q ? !dec : dec;

  always_comb begin
    wup_d          = 1'b0;
    wdn_d          = 1'b0;
    wide_d         = 1'b0;
    votes_d        = 2'd0;
    pending_up_d   = 1'b0;
    pending_down_d = 1'b0;
    last_up_d      = 1'b0;
    last_down_d    = 1'b0;
    discard_d      = 1'b1;
    step_up        = 1'b0;
    step_down      = 1'b0;
    next_up        = 1'b1;

    if (state_q == StDone && !recal_rise) begin
      wup_d          = wup_q;
      wdn_d          = wdn_q;
      wide_d         = wide_q;
      votes_d        = votes_q;
      pending_up_d   = pending_up_q;
      pending_down_d = pending_down_q;
      last_up_d      = last_up_q;
      last_down_d    = last_down_q;
      discard_d      = discard_q;

      if (testing && phase_q == 2'd2) begin
        // Vote of the test ending here
        next_up = wup_q;
        discard_d = 1'b0;
        if (!discard_q) begin
          if (!vote) begin
            votes_d = 2'd0;
            next_up = !wup_q;
          end else if (votes_q != 2'(TrackVotes - 1)) begin
            votes_d = votes_q + 2'd1;
          end else begin
            votes_d = 2'd0;
            if (wup_q && code_q != 7'd127)       pending_up_d = 1'b1;
            else if (!wup_q && code_q != 7'd0)   pending_down_d = 1'b1;
            else                                 next_up = !wup_q;
          end
        end
      end else if (!testing && tracking && (pending_up_q || pending_down_q) && upd_slot) begin
        // Step, then a test in the same direction whose decision is dropped
        step_up        = pending_up_q;
        step_down      = !pending_up_q;
        next_up        = pending_up_q;
        last_up_d      = pending_up_q;
        last_down_d    = !pending_up_q;
        pending_up_d   = 1'b0;
        pending_down_d = 1'b0;
        discard_d      = 1'b1;
      end else if (!testing) begin
        next_up = !last_down_q;
      end

      // Next test, unless a step waits or tracking has stopped
      if (!testing || phase_q == 2'd2) begin
        wup_d  = 1'b0;
        wdn_d  = 1'b0;
        wide_d = 1'b0;
        if (tracking && !pending_up_d && !pending_down_d) begin
          wup_d  = next_up;
          wdn_d  = !next_up;
          wide_d = next_up ? last_down_d : last_up_d;
        end
      end

      if (!tracking) begin
        votes_d        = 2'd0;
        pending_up_d   = 1'b0;
        pending_down_d = 1'b0;
      end
    end
  end

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      wup_q          <= 1'b0;
      wdn_q          <= 1'b0;
      wide_q         <= 1'b0;
      votes_q        <= 2'd0;
      pending_up_q   <= 1'b0;
      pending_down_q <= 1'b0;
      last_up_q      <= 1'b0;
      last_down_q    <= 1'b0;
      discard_q      <= 1'b1;
    end else begin
      wup_q          <= wup_d;
      wdn_q          <= wdn_d;
      wide_q         <= wide_d;
      votes_q        <= votes_d;
      pending_up_q   <= pending_up_d;
      pending_down_q <= pending_down_d;
      last_up_q      <= last_up_d;
      last_down_q    <= last_down_d;
      discard_q      <= discard_d;
    end
  end

  // COMPARATOR PHASES
  // Reset, precharge and amplify are whole or half clocks of a decision. The
  // latch strobe starts on the falling edge of the third clock and ends on the
  // next rising edge, where the decision is registered; it is made from a
  // falling-edge register and the amplify register, never from the clock.
  logic pre_q, amp_q, lat_q;
  logic deciding;

  assign deciding = state_d == StSearch || wup_d || wdn_d;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      pre_q <= 1'b0;
      amp_q <= 1'b0;
    end else begin
      pre_q <= ready && deciding && phase_d == 2'd1 && !recal_rise;
      amp_q <= ready && deciding && phase_d == 2'd2 && !recal_rise;
    end
  end

  always_ff @(negedge clk or negedge arst_n) begin
    if (!arst_n) lat_q <= 1'b0;
    else         lat_q <= amp_q;
  end

  assign ph_pre = pre_q;
  assign ph_amp = amp_q & ~lat_q;
  assign ph_lat = amp_q & lat_q;
  assign ph_rst = ~(pre_q | amp_q);

  assign trim = code_q;
  assign half = half_q;
  assign done = done_q;
  assign wup  = wup_q;
  assign wdn  = wdn_q;
  assign wide = wide_q;

endmodule
