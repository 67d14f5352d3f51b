// Start-up sequencer: preset check, band search, slide, acquire, gain trim, track and hold.
module sequencer (
  input  logic              clk,
  input  logic              rst_n,

  // settings
  input  logic [1:0]        mode,           // 0 preset with check, 1 search, 2 direct
  input  logic [3:0]        ratio,          // N, 8 to 15
  input  logic              preset_valid,
  input  logic [5:0]        preset_coarse,
  input  logic [11:0]       preset_fine,    // u5.7
  input  logic [15:0]       preset_khat,    // u8.8

  // loop
  input  logic signed [4:0] error,          // decode register
  input  logic              sat_early,
  input  logic              sat_late,
  input  logic [11:0]       integrator_code, // u5.7
  input  logic [17:0]       kg,             // N/K_hat, u5.13
  input  logic              gains_ready,
  input  logic              gains_soon,
  input  logic              locked,
  input  logic              lost,
  input  logic              ref_lost,       // synchronised

  // frequency check
  input  logic              window_done,
  input  logic [10:0]       window_count,
  output logic              window_start,
  output logic              window_abort,
  output logic [5:0]        window,

  output logic [3:0]        state,
  output logic [5:0]        band,           // coarse code, taken with load
  output logic              load,
  output logic [11:0]       load_code,      // u5.7
  output logic              run,
  output logic              slide,
  output logic [13:0]       offset,         // u6.8
  output logic              offset_negative,
  output logic              correct,
  output logic [22:0]       correction,     // u5.18
  output logic              correction_negative,
  output logic              restart,
  output logic              gains_start,
  output logic [15:0]       khat,           // u8.8, in use
  output logic              detect_enable,
  output logic              cal_fail,
  output logic              check_failed,
  output logic [10:0]       last_count
);

  // STATES
  localparam logic [3:0] LOAD    = 4'd0;
  localparam logic [3:0] SETTLE  = 4'd1;
  localparam logic [3:0] CHECK   = 4'd2;
  localparam logic [3:0] ALIGN   = 4'd3;
  localparam logic [3:0] SLIDE   = 4'd4;
  localparam logic [3:0] ACQUIRE = 4'd5;
  localparam logic [3:0] COARSE  = 4'd6;
  localparam logic [3:0] FINE    = 4'd7;
  localparam logic [3:0] TRIM    = 4'd8;
  localparam logic [3:0] TRACK   = 4'd9;
  localparam logic [3:0] HOP     = 4'd10;
  localparam logic [3:0] HOLD    = 4'd11;
  localparam logic [3:0] FAIL    = 4'd12;

  localparam logic [1:0] MODE_SEARCH = 2'd1;
  localparam logic [1:0] MODE_DIRECT = 2'd2;

  localparam int SETTLE_CYCLES   = 2;    // the window's clear cycle adds one
  localparam int SLIDE_TIMEOUT   = 96;
  localparam int ACQUIRE_TIMEOUT = 200;
  localparam int SEARCHES_MAX    = 3;    // the first and two after a loss
  localparam int TRIM_ATTEMPTS   = 6;
  localparam int TRIM_END        = 36;   // cycles of one trim pass
  localparam int TRIM_GAP        = 24;   // closed-loop cycles between passes, at least

  localparam logic [15:0] KHAT_DEFAULT = 16'd2048;  // 8.0
  localparam logic [11:0] CODE_MAX     = 12'd4080;  // 31.875
  localparam logic [11:0] FINE_START   = 12'd1024;  // 8.0, coarse search
  localparam logic [11:0] COLD_CODE    = 12'd2048;  // 16.0
  localparam logic [5:0]  COLD_BAND    = 6'd32;

  // WINDOW AND TARGET
  // W = ceil(384/N), so that N*W is 384 to 392 and one count is about 0.26%.
  logic [5:0]  window_cycles;
  logic [10:0] target;

  always_comb begin
    case (ratio)
      4'd9:    {window_cycles, target} = {6'd43, 11'd387};
      4'd10:   {window_cycles, target} = {6'd39, 11'd390};
      4'd11:   {window_cycles, target} = {6'd35, 11'd385};
      4'd12:   {window_cycles, target} = {6'd32, 11'd384};
      4'd13:   {window_cycles, target} = {6'd30, 11'd390};
      4'd14:   {window_cycles, target} = {6'd28, 11'd392};
      4'd15:   {window_cycles, target} = {6'd26, 11'd390};
      default: {window_cycles, target} = {6'd48, 11'd384};
    endcase
  end

  assign window = window_cycles;

  logic [11:0]        count_difference;
  logic signed [11:0] count_error;
  logic               count_passes;
  logic               count_keep;

  prefix_adder #(.WIDTH(12)) count_subtractor (
    .a         ({1'b0, window_count}),
    .b         (~{1'b0, target}),
    .carry_in  (1'b1),
    .sum       (count_difference),
    .carry_out ()
  );

  // -2 to 2 from the difference's bits, with no compare chain after it
  assign count_error  = $signed(count_difference);
  assign count_passes = (count_difference[11:2] == '0 && count_difference[1:0] != 2'd3)
                        || (count_difference[11:2] == '1 && count_difference[1]);
  assign count_keep   = count_difference[11] || count_difference == '0;

  // ROOM TO THE NEARER RAIL
  // Registered, a cycle behind the integrator, to keep the subtract and the
  // compares off the offset registers' paths.
  logic [11:0] room;           // u5.7
  logic [12:0] kg_code;        // Kg as u5.8
  logic [15:0] fast_offset;    // 8 Kg, u8.8
  logic [13:0] room_offset;    // u6.8
  logic [13:0] slide_offset;   // 8 Kg within the room
  logic [2:0]  room_shift;     // trim steps are Kg >> shift, within the room

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      room <= '0;
    else
      room <= (integrator_code < CODE_MAX - integrator_code) ? integrator_code
                                                             : CODE_MAX - integrator_code;
  end

  assign kg_code     = kg[17:5];
  assign fast_offset = {kg_code, 3'b000};
  assign room_offset = {1'b0, room, 1'b0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slide_offset <= '0;
      room_shift   <= 3'd5;
    end else begin
      slide_offset <= (fast_offset[15:14] != '0 || fast_offset[13:0] > room_offset) ? room_offset
                                                                                    : fast_offset[13:0];
      room_shift <= 3'd5;
      for (int shift = 4; shift >= 1; shift--)
        if ((14'(kg_code) >> shift) <= room_offset)
          room_shift <= 3'(shift);
    end
  end

  // SHARED MULTIPLIER
  logic        multiply_start;
  logic [23:0] multiplicand;
  logic [7:0]  multiplier;
  logic [31:0] product;
  logic        multiply_done;

  serial_multiplier product_unit (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (multiply_start),
    .multiplicand (multiplicand),
    .multiplier   (multiplier),
    .product      (product),
    .done         (multiply_done)
  );

  // Kg times a count or drift (u10.13) to a correction (u5.18), divided by
  // 1 to 16 cycles.
  function automatic logic [22:0] to_correction(input logic [31:0] value, input logic [2:0] halvings);
    logic [31:0] scaled;
    scaled = (value << 5) >> halvings;
    return (scaled[31:23] != '0) ? '1 : scaled[22:0];
  endfunction

  // REGISTERS
  logic [7:0]         step;           // cycles in the state or its part
  logic [2:0]         part;
  logic [6:0]         slide_cycles;
  logic [1:0]         searches;
  logic               need_trim;
  logic               band_moved;
  logic               coarse_ran;
  logic [2:0]         bit_index;
  logic [5:0]         band_result;
  logic [4:0]         fine_result;
  logic [10:0]        count_before;   // coarse step five
  logic [10:0]        band_counts;    // counts between the last two coarse steps
  logic [10:0]        counts_up;
  logic [10:0]        counts_down;
  logic               counts_rose;
  logic signed [9:0]  trim_term;      // weight times reading, a cycle behind
  logic               trim_term_negative;
  logic [9:0]         trim_next;
  logic [15:0]        trim_estimate;
  logic [15:0]        trim_mean;
  logic               trim_mean_carry;
  logic signed [4:0]  first_error;
  logic signed [4:0]  error_one;
  logic signed [4:0]  error_two;
  logic [1:0]         speed_shift;
  logic [2:0]         approach_cycles; // offset codes of the approach, counted to 4
  logic               approach_negative;
  logic [13:0]        centre_offset;   // u6.8
  logic               centre_negative;
  logic               recentre;
  logic signed [8:0]  measure_base;    // less the first two readings
  logic signed [8:0]  measure_sum;     // and two later ones
  logic               drift_pending;
  logic               drift_ready;     // product registered
  logic [21:0]        drift_product_q;
  logic [4:0]         drift_magnitude; // TDC steps over the measure, 0 to 16
  logic [2:0]         drift_halvings;
  logic               drift_negative;
  logic [2:0]         trim_passes;    // valid passes
  logic [2:0]         trim_attempts;
  logic [2:0]         trim_shift;
  logic [1:0]         trim_retries;
  logic signed [9:0]  trim_sum;
  logic               trim_saturated;
  logic [15:0]        trim_first;     // estimate of the second valid pass
  logic               khat_pending;

  logic               saturated;
  logic [13:0]        trim_step;

  assign saturated = sat_early || sat_late;
  assign trim_step = 14'(kg_code) >> trim_shift;

  // DRIFT TIMES KG
  // One adder; a drift above 8 steps over the measure is taken as 8.
  logic signed [5:0] drift_now;
  logic              fast_drift;
  logic              quick_drift;
  logic [18:0]       drift_gain;
  logic [3:0]        drift_factor;
  logic [21:0]       drift_product;  // u9.13

  assign drift_now    = 6'(error) - 6'(first_error);
  assign fast_drift   = drift_now >= 6'sd3 || drift_now <= -6'sd3;
  assign quick_drift  = drift_now >= 6'sd2 || drift_now <= -6'sd2;
  assign drift_gain   = {1'b0, kg};
  assign drift_factor = drift_magnitude[4] ? 4'd8 : drift_magnitude[3:0];

  error_product #(.GAIN_WIDTH(19)) drift_multiplier (
    .gain      (drift_gain),
    .magnitude (drift_factor),
    .product   (drift_product)
  );

  // CENTRING OFFSET
  // Where fb comes to rest after the brake, in codes: the entry reading times
  // Kg, plus half an approach step in the approach's direction for the part
  // of the last code that the entry reading had not yet seen (the ckr offset
  // and the DAC lag, 0.4 to 0.6 of a cycle). The half step is dropped when
  // the entry reading lies on the far side of the window's middle.
  logic [13:0] entry_code;     // |e| Kg, u6.8, from the registered product
  logic        half_used;
  logic [13:0] half_step;
  logic [13:0] centre_up;
  logic [13:0] centre_down;
  logic        entry_above;

  assign entry_code = (drift_product_q[21:19] != '0) ? '1 : drift_product_q[18:5];
  assign half_used  = approach_cycles[2]
                      && (approach_negative ? first_error <= 0 : first_error >= 0);
  assign half_step  = half_used ? offset >> 1 : '0;

  prefix_adder #(.WIDTH(14)) centre_rise (
    .a         (entry_code),
    .b         (~half_step),
    .carry_in  (1'b1),
    .sum       (centre_up),
    .carry_out (entry_above)
  );

  prefix_adder #(.WIDTH(14)) centre_fall (
    .a         (half_step),
    .b         (~entry_code),
    .carry_in  (1'b1),
    .sum       (centre_down),
    .carry_out ()
  );

  // ONE MOVE IN ONE OR TWO CODES
  // A move larger than the room to the nearer rail is taken as two codes of
  // half the size, so that fb moves by the whole amount. The second half goes
  // in split_offset.
  logic [13:0] move_offset;      // entry_code or centre_offset, u6.8
  logic [13:0] move_half;
  logic [13:0] split_offset;
  logic        move_fits;

  assign move_offset = (part == 3'd1 && step == 8'd3) ? centre_offset : entry_code;
  assign move_fits   = move_offset <= room_offset;
  assign move_half = (move_offset >> 1) > room_offset ? room_offset : move_offset >> 1;

  // PHASE AT REST
  // The reading two cycles after the measure ends, moved on by four cycles
  // of the measured drift and by a recentre still in flight, within the
  // window.
  logic [5:0]        drift_ahead;     // TDC steps, 0 to 32
  logic signed [6:0] reading_ahead;
  logic signed [6:0] predicted_sum;
  logic signed [4:0] predicted_error;

  assign drift_ahead     = 6'({drift_magnitude, 2'b00} >> drift_halvings);
  assign reading_ahead   = recentre ? 7'(error) - 7'(first_error) : 7'(error);
  assign predicted_sum   = drift_negative ? reading_ahead - 7'(drift_ahead)
                                          : reading_ahead + 7'(drift_ahead);
  assign predicted_error = predicted_sum > 7'sd8 ? 5'sd8
                           : (predicted_sum < -7'sd8 ? -5'sd8 : 5'(predicted_sum));

  // SLOW DRIFT
  // Two readings 8 or 16 cycles after the first two, less those, are 16 or
  // 32 times the drift a cycle. Pairs halve the false drift that a phase
  // resting on a TDC threshold shows, and a drift under 0.2 steps a cycle is
  // taken over 16 cycles, because a correction off by 0.1 step a cycle
  // carries the closed loop a step off.
  logic        measure_add;
  logic [8:0]  measure_term;
  logic [8:0]  measure_next;
  logic [8:0]  measure_negated;
  logic [8:0]  measure_magnitude;

  assign measure_add  = step >= 8'd18;
  assign measure_term = measure_add ? 9'(error) : ~9'(error);

  prefix_adder #(.WIDTH(9)) measure_accumulator (
    .a         (step == 8'd10 ? 9'd0 : (step == 8'd19 || step == 8'd27) ? measure_sum : measure_base),
    .b         (measure_term),
    .carry_in  (!measure_add),
    .sum       (measure_next),
    .carry_out ()
  );

  prefix_adder #(.WIDTH(9)) measure_negate (
    .a         (~measure_sum),
    .b         (9'd0),
    .carry_in  (1'b1),
    .sum       (measure_negated),
    .carry_out ()
  );

  assign measure_magnitude = measure_sum[8] ? measure_negated : measure_sum;

  // ADDERS OF THE SEARCH AND TRIM
  prefix_adder #(.WIDTH(11)) band_rise (
    .a         (window_count),
    .b         (~count_before),
    .carry_in  (1'b1),
    .sum       (counts_up),
    .carry_out (counts_rose)
  );

  prefix_adder #(.WIDTH(11)) band_fall (
    .a         (count_before),
    .b         (~window_count),
    .carry_in  (1'b1),
    .sum       (counts_down),
    .carry_out ()
  );

  prefix_adder #(.WIDTH(10)) trim_accumulator (
    .a         (trim_sum),
    .b         (trim_term_negative ? ~trim_term : trim_term),
    .carry_in  (trim_term_negative),
    .sum       (trim_next),
    .carry_out ()
  );

  prefix_adder #(.WIDTH(16)) trim_average (
    .a         (trim_first),
    .b         (trim_estimate),
    .carry_in  (1'b0),
    .sum       (trim_mean),
    .carry_out (trim_mean_carry)
  );

  // SAMPLE WEIGHTS OF A TRIM PASS
  // The code steps down for 8 cycles, up for 16 and down for 8. Samples on the
  // three ramps, clear of the pipeline's partial cycles, are summed with
  // weights that cancel a constant drift, so the sum is 128 times the phase
  // moved a cycle by one step.
  logic signed [2:0] trim_weight;

  always_comb begin
    if (step >= 8'd4 && step <= 8'd7)
      trim_weight = -3'sd2;
    else if (step >= 8'd8 && step <= 8'd11)
      trim_weight = 3'sd2;
    else if (step >= 8'd12 && step <= 8'd19)
      trim_weight = 3'sd1;
    else if (step >= 8'd20 && step <= 8'd27)
      trim_weight = -3'sd1;
    else if (step >= 8'd28 && step <= 8'd31)
      trim_weight = -3'sd2;
    else if (step >= 8'd32 && step <= 8'd35)
      trim_weight = 3'sd2;
    else
      trim_weight = 3'sd0;
  end

  logic        trim_down;

  // offset for the next cycle of a trim pass
  assign trim_down = (step + 8'd1 < 8'd8) || (step + 8'd1 >= 8'd24);

  // NEXT SEARCH
  // A search past the limit parks the loop with cal_fail.
  task automatic begin_search(input logic coarse_too);
    run           <= 1'b0;
    slide         <= 1'b0;
    offset        <= '0;
    detect_enable <= 1'b0;
    drift_pending <= 1'b0;
    drift_ready   <= 1'b0;
    if (searches == 2'(SEARCHES_MAX)) begin
      state    <= FAIL;
      cal_fail <= 1'b1;
    end else begin
      searches    <= searches + 2'd1;
      band_moved  <= 1'b0;
      part        <= '0;
      step        <= '0;
      coarse_ran  <= coarse_too;
      if (coarse_too) begin
        state       <= COARSE;
        bit_index   <= 3'd5;
        band_result <= '0;
      end else begin
        state       <= FINE;
        bit_index   <= 3'd4;
        fine_result <= '0;
      end
    end
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state               <= LOAD;
      step                <= '0;
      part                <= '0;
      band                <= COLD_BAND;
      load                <= 1'b0;
      load_code           <= COLD_CODE;
      run                 <= 1'b0;
      slide               <= 1'b0;
      offset              <= '0;
      offset_negative     <= 1'b0;
      correct             <= 1'b0;
      correction          <= '0;
      correction_negative <= 1'b0;
      restart             <= 1'b0;
      gains_start         <= 1'b0;
      khat                <= KHAT_DEFAULT;
      detect_enable       <= 1'b0;
      cal_fail            <= 1'b0;
      check_failed        <= 1'b0;
      last_count          <= '0;
      window_start        <= 1'b0;
      window_abort        <= 1'b0;
      slide_cycles        <= '0;
      searches            <= '0;
      need_trim           <= 1'b0;
      band_moved          <= 1'b0;
      coarse_ran          <= 1'b0;
      bit_index           <= '0;
      band_result         <= '0;
      fine_result         <= '0;
      count_before        <= '0;
      band_counts         <= '0;
      trim_term           <= '0;
      trim_term_negative  <= 1'b0;
      trim_estimate       <= '0;
      first_error         <= '0;
      error_one           <= '0;
      error_two           <= '0;
      speed_shift         <= '0;
      approach_cycles     <= '0;
      approach_negative   <= 1'b0;
      centre_offset       <= '0;
      centre_negative     <= 1'b0;
      recentre            <= 1'b0;
      split_offset        <= '0;
      measure_base        <= '0;
      measure_sum         <= '0;
      drift_pending       <= 1'b0;
      drift_ready         <= 1'b0;
      drift_product_q     <= '0;
      drift_magnitude     <= '0;
      drift_halvings      <= '0;
      drift_negative      <= 1'b0;
      trim_passes         <= '0;
      trim_attempts       <= '0;
      trim_shift          <= 3'd1;
      trim_retries        <= '0;
      trim_sum            <= '0;
      trim_saturated      <= 1'b0;
      trim_first          <= '0;
      khat_pending        <= 1'b0;
      multiply_start      <= 1'b0;
      multiplicand        <= '0;
      multiplier          <= '0;
    end else begin
      // one-cycle strobes
      load           <= 1'b0;
      correct        <= 1'b0;
      restart        <= 1'b0;
      gains_start    <= 1'b0;
      window_start   <= 1'b0;
      window_abort   <= 1'b0;
      multiply_start <= 1'b0;

      // A drift correction lands two cycles after its measure, in any closed
      // state: the product is registered before it is scaled.
      drift_ready     <= 1'b0;
      drift_product_q <= drift_product;
      if (drift_pending) begin
        drift_pending <= 1'b0;
        drift_ready   <= 1'b1;
      end
      if (drift_ready) begin
        correct             <= 1'b1;
        correction          <= to_correction(32'(drift_product_q), drift_halvings);
        correction_negative <= drift_negative;
      end

      if (ref_lost && state != FAIL && state != HOLD) begin
        // HOLD ON REFERENCE LOSS
        // ckr stops with the reference, so this is seen once it is back. The
        // window in progress is discarded and the codes stay on the integrator.
        state            <= HOLD;
        run              <= 1'b0;
        slide            <= 1'b0;
        offset           <= '0;
        detect_enable    <= 1'b0;
        drift_pending    <= 1'b0;
        drift_ready      <= 1'b0;
        khat_pending     <= 1'b0;
        window_abort     <= 1'b1;
        correct          <= 1'b0;
      end else begin
        case (state)
          LOAD: begin
            // Direct mode closes on the preset whatever its valid bit says
            if (preset_valid || mode == MODE_DIRECT) begin
              band      <= preset_coarse;
              load_code <= preset_fine > CODE_MAX ? CODE_MAX : preset_fine;
              khat      <= preset_khat;
            end else begin
              band      <= COLD_BAND;
              load_code <= COLD_CODE;
              khat      <= KHAT_DEFAULT;
            end
            load        <= 1'b1;
            gains_start <= 1'b1;
            step        <= '0;
            if (mode == MODE_SEARCH || (mode != MODE_DIRECT && !preset_valid))
              begin_search(1'b1);
            else
              state <= SETTLE;
          end

          SETTLE: begin
            step <= step + 8'd1;
            if (mode == MODE_DIRECT) begin
              // the gains are ready as align ends
              if (step >= 8'(SETTLE_CYCLES) && gains_soon) begin
                state   <= ALIGN;
                step    <= '0;
                restart <= 1'b1;
              end
            end else if (step >= 8'(SETTLE_CYCLES)) begin
              state        <= CHECK;
              step         <= '0;
              window_start <= 1'b1;
            end
          end

          CHECK: begin
            if (window_done) begin
              last_count <= window_count;
              if (count_passes && gains_ready) begin
                // The count error moves the integrator through K_hat, one count
                // standing for about one TDC step a cycle.
                correct             <= count_error != '0;
                correction          <= to_correction(32'(kg) << (count_error == 12'sd2 || count_error == -12'sd2), 3'd0);
                correction_negative <= count_error > 0;
                state               <= ALIGN;
                step                <= '0;
                restart             <= 1'b1;
              end else begin
                check_failed <= 1'b1;
                begin_search(1'b1);
              end
            end
          end

          ALIGN: begin
            // fb's first edge after restart reaches the decode two cycles on
            step <= step + 8'd1;
            if (step >= 8'd1) begin
              step <= '0;
              if (mode == MODE_DIRECT) begin
                if (gains_ready) begin
                  state         <= TRACK;
                  run           <= 1'b1;
                  detect_enable <= 1'b1;
                end
              end else begin
                start_slide();
              end
            end
          end

          SLIDE: begin
            slide_cycles <= slide_cycles + 7'd1;
            step         <= step + 8'd1;
            if (slide_cycles == 7'(SLIDE_TIMEOUT - 1)) begin
              begin_search(1'b0);
            end else if (part == 3'd0) begin
              // APPROACH: the filter steps the code toward the window while
              // saturated and stops at the first reading inside it.
              if (saturated) begin
                if (!approach_cycles[2])
                  approach_cycles <= approach_cycles + 3'd1;
                approach_negative <= sat_early;
              end else begin
                // BRAKE: up to three codes of the approach are still to land,
                // so as many opposite codes follow them. With none in flight
                // the measure starts four readings on, once the count's
                // correction has landed.
                slide           <= 1'b0;
                part            <= 3'd1;
                step            <= approach_cycles == '0 ? 8'd6 : 8'd1;
                first_error     <= error;
                drift_magnitude <= 5'(error < 0 ? -error : error);
                offset_negative <= !approach_negative;
                if (approach_cycles == '0)
                  offset <= '0;
              end
            end else if (part == 3'd2) begin
              // FINAL CENTRE: the drift stops as its correction lands, about
              // four cycles on, so one code moves fb from where it will rest
              // to mid-TDC, and the loop closes once that code has been seen.
              case (step)
                8'd2: begin
                  first_error     <= predicted_error;
                  drift_magnitude <= 5'(predicted_error < 0 ? -predicted_error : predicted_error);
                end
                8'd4: begin
                  offset          <= move_fits ? move_offset : move_half;
                  split_offset    <= move_fits ? '0 : move_half;
                  offset_negative <= first_error < 0;
                end
                8'd5: offset <= split_offset;
                8'd6: offset <= '0;
                8'd9: begin
                  // Acquire holds a saturated phase with its integrator
                  // frozen, so a centre that leaves fb outside the window
                  // approaches again, within the slide's timeout.
                  if (saturated) begin
                    part            <= 3'd0;
                    slide           <= 1'b1;
                    approach_cycles <= '0;
                    offset          <= slide_offset >> speed_shift;
                  end else begin
                    state         <= ACQUIRE;
                    step          <= '0;
                    run           <= 1'b1;
                    detect_enable <= 1'b1;
                  end
                end
                default: ;
              endcase
            end else begin
              // Step k sees the reading k cycles after the entry reading
              case (step)
                8'd1: begin
                  if (approach_cycles < 3'd2)
                    offset <= '0;
                end
                8'd2: begin
                  if (approach_cycles < 3'd3)
                    offset <= '0;
                  centre_offset   <= entry_above ? centre_up : centre_down;
                  centre_negative <= half_used ? (approach_negative ? entry_above && centre_up != '0
                                                                    : !entry_above)
                                               : first_error < 0;
                end
                8'd3: begin
                  // CENTRE: one code, or two, that move fb from its resting
                  // point to mid-TDC
                  offset          <= move_fits ? move_offset : move_half;
                  split_offset    <= move_fits ? '0 : move_half;
                  offset_negative <= centre_negative;
                end
                8'd4: offset <= split_offset;
                8'd5: offset <= '0;
                // MEASURE: no offset is in flight from the tenth step on. A
                // drift of 1.5 steps a cycle or more is taken over two
                // samples and one of 0.5 or more over four, before it carries
                // fb out of the window; the rest over eight.
                8'd10: begin
                  first_error  <= error;
                  measure_base <= measure_next;
                  recentre     <= error != '0;
                  if (error != '0) begin
                    // RECENTRE: one code moves fb by this reading to mid-TDC
                    // while the measure runs on. It lands after the fourth
                    // sample, and the two late ones are taken back by it.
                    measure_base    <= 9'(error);
                    drift_magnitude <= 5'(error < 0 ? -error : error);
                  end
                  if (saturated) begin
                    // MISSED: after a centre, fb left the window within eight
                    // cycles, so a drift of a step a cycle or more carried
                    // it out on that side, and that much is taken out of the
                    // integrator. The approach runs again at half the speed.
                    part            <= 3'd0;
                    slide           <= 1'b1;
                    approach_cycles <= '0;
                    drift_magnitude <= 5'd8;
                    drift_halvings  <= 3'd3;
                    drift_negative  <= sat_early;
                    drift_pending   <= approach_cycles != '0;
                    speed_shift     <= speed_shift + 2'd1;
                    offset          <= slide_offset >> (speed_shift + 2'd1);
                  end
                end
                8'd11: measure_base <= measure_next;
                8'd12: begin
                  if (saturated || fast_drift) begin
                    // a saturated reading stands for 8, which gives the least
                    // drift that carried fb out of the window
                    end_slide();
                    recentre <= 1'b0;
                    start_drift(error, 3'd1);
                  end else if (recentre) begin
                    offset          <= move_fits ? move_offset : move_half;
                    split_offset    <= move_fits ? '0 : move_half;
                    offset_negative <= first_error < 0;
                  end
                end
                8'd13: offset <= recentre ? split_offset : '0;
                8'd14: begin
                  offset <= '0;
                  if (saturated || quick_drift) begin
                    end_slide();
                    start_drift(error, 3'd2);
                  end
                end
                8'd17: recentre <= 1'b0;  // seen from here on
                8'd18, 8'd19, 8'd26, 8'd27: measure_sum <= measure_next;
                8'd20, 8'd28: begin
                  if (step == 8'd28 || measure_magnitude > 9'd2) begin
                    end_slide();
                    drift_magnitude <= measure_magnitude[8:4] != '0 ? 5'd16 : measure_magnitude[4:0];
                    drift_pending   <= measure_sum != '0 && !saturated;
                    drift_halvings  <= step == 8'd28 ? 3'd5 : 3'd4;
                    drift_negative  <= measure_sum[8];
                  end
                end
                default: ;
              endcase
            end
          end

          ACQUIRE: begin
            step <= step + 8'd1;
            if (locked) begin
              step <= '0;
              if (need_trim) begin
                state          <= TRIM;
                part           <= '0;
                trim_passes    <= '0;
                trim_attempts  <= '0;
                trim_retries   <= '0;
              end else begin
                state <= TRACK;
              end
            end else if (step == 8'(ACQUIRE_TIMEOUT - 1)) begin
              begin_search(1'b1);
            end
          end

          COARSE, FINE: begin
            // SEARCH: each step loads a code, settles and counts one window
            step <= step + 8'd1;
            case (part)
              3'd0: begin
                load <= 1'b1;
                if (state == COARSE) begin
                  band      <= band_result | (6'd1 << bit_index);
                  load_code <= FINE_START;
                end else begin
                  load_code <= {fine_result | (5'd1 << bit_index), 7'd0};
                end
                part <= 3'd1;
                step <= '0;
              end
              3'd1: begin
                if (step >= 8'(SETTLE_CYCLES - 1)) begin
                  window_start <= 1'b1;
                  part         <= 3'd2;
                end
              end
              3'd2: begin
                if (window_done) begin
                  last_count <= window_count;
                  part       <= 3'd0;
                  if (state == COARSE) begin
                    if (count_keep)
                      band_result <= band_result | (6'd1 << bit_index);
                    if (bit_index == 3'd1)
                      count_before <= window_count;
                    if (bit_index == 3'd0) begin
                      band_counts <= counts_rose ? counts_up : counts_down;
                      band        <= band_result | (count_keep ? 6'd1 : 6'd0);
                      state       <= FINE;
                      bit_index   <= 3'd4;
                      fine_result <= '0;
                    end else begin
                      bit_index <= bit_index - 3'd1;
                    end
                  end else begin
                    if (count_keep)
                      fine_result <= fine_result | (5'd1 << bit_index);
                    if (bit_index == 3'd0)
                      part <= 3'd3;
                    else
                      bit_index <= bit_index - 3'd1;
                  end
                end
              end
              3'd3: begin
                // FINE RESULT: a rail moves one band and searches again once
                if (!band_moved && fine_result <= 5'd2 && band != 6'd0) begin
                  band_moved  <= 1'b1;
                  band        <= band - 6'd1;
                  bit_index   <= 3'd4;
                  fine_result <= '0;
                  part        <= 3'd0;
                end else if (!band_moved && fine_result >= 5'd29 && band != 6'd63) begin
                  band_moved  <= 1'b1;
                  band        <= band + 6'd1;
                  bit_index   <= 3'd4;
                  fine_result <= '0;
                  part        <= 3'd0;
                end else if (fine_result == 5'd0 || fine_result == 5'd31) begin
                  state    <= FAIL;
                  cal_fail <= 1'b1;
                  load     <= 1'b1;
                  load_code <= {fine_result, 7'd0};
                end else begin
                  load      <= 1'b1;
                  load_code <= {fine_result, 7'd64};
                  need_trim <= 1'b1;
                  part      <= 3'd4;
                  if (coarse_ran) begin
                    // K_hat from the two adjacent bands of the coarse search,
                    // 16 units apart, counting a TDC step as 1/375 of a period
                    multiplicand   <= 24'(band_counts);
                    multiplier     <= 8'(ratio);
                    multiply_start <= 1'b1;
                    khat_pending   <= 1'b1;
                  end else begin
                    gains_start <= 1'b1;
                  end
                end
              end
              default: begin
                if (khat_pending && multiply_done) begin
                  khat_pending <= 1'b0;
                  if (product == '0)
                    khat <= KHAT_DEFAULT;
                  else
                    khat <= (product[31:12] != '0) ? 16'hffff : {product[11:0], 4'd0};
                  gains_start  <= 1'b1;
                end else if (!khat_pending && !gains_start && gains_ready) begin
                  state   <= ALIGN;
                  step    <= '0;
                  restart <= 1'b1;
                end
              end
            endcase
          end

          TRIM: begin
            step <= step + 8'd1;
            case (part)
              3'd0: begin
                // PASS START: the step stays within the room to the nearer rail
                run            <= 1'b0;
                detect_enable  <= 1'b0;
                trim_shift     <= (room_shift > 3'(1 + trim_retries)) ? room_shift : 3'(1 + trim_retries);
                trim_sum       <= '0;
                trim_term      <= '0;
                trim_saturated <= 1'b0;
                part           <= 3'd1;
                step           <= '0;
                offset_negative <= 1'b1;
                offset          <= '0;
              end
              3'd1: begin
                // first cycle sets the step size
                offset          <= trim_step;
                offset_negative <= 1'b1;
                part            <= 3'd2;
                step            <= '0;
              end
              3'd2: begin
                offset_negative <= trim_down;
                if (step + 8'd1 >= 8'd32)
                  offset <= '0;
                if (step >= 8'd2 && step <= 8'd35)
                  trim_saturated <= trim_saturated || saturated;
                // the weighted reading is registered, then summed a cycle later
                trim_term          <= (trim_weight == 3'sd2 || trim_weight == -3'sd2) ? 10'(error) <<< 1
                                      : (trim_weight == 3'sd0 ? '0 : 10'(error));
                trim_term_negative <= trim_weight < 0;
                trim_sum           <= trim_next;
                if (step == 8'(TRIM_END + 1)) begin
                  trim_attempts <= trim_attempts + 3'd1;
                  run           <= 1'b1;
                  step          <= '0;
                  if (trim_saturated || trim_sum < 10'sd8) begin
                    trim_retries <= trim_retries == 2'd3 ? trim_retries : trim_retries + 2'd1;
                    part         <= 3'd4;
                  end else begin
                    multiplicand     <= 24'(khat);
                    multiplier       <= trim_sum > 10'sd255 ? 8'd255 : 8'(trim_sum);
                    multiply_start   <= 1'b1;
                    part             <= 3'd3;
                  end
                end
              end
              3'd3: begin
                // K_hat times the sum over 128, scaled back by the step's shift
                if (multiply_done) begin
                  trim_estimate <= khat_estimate(product, trim_shift);
                  part          <= 3'd5;
                end
              end
              3'd5: begin
                // the last pass gives the mean of the second and third
                trim_passes <= trim_passes + 3'd1;
                gains_start <= 1'b1;
                step        <= '0;
                part        <= 3'd4;
                if (trim_passes == 3'd1)
                  trim_first <= trim_estimate;
                khat <= (trim_passes == 3'd2) ? {trim_mean_carry, trim_mean[15:1]} : trim_estimate;
              end
              default: begin
                // CLOSED GAP: the loop recentres while the gains are computed
                if (step >= 8'(TRIM_GAP) && gains_ready && !gains_start) begin
                  step <= '0;
                  if (trim_passes == 3'd3 || trim_attempts == 3'(TRIM_ATTEMPTS)) begin
                    state         <= TRACK;
                    need_trim     <= 1'b0;
                    detect_enable <= 1'b1;
                  end else begin
                    part <= 3'd0;
                  end
                end
              end
            endcase
          end

          TRACK: begin
            run           <= 1'b1;
            detect_enable <= 1'b1;
            if (mode != MODE_DIRECT) begin
              if (lost) begin
                begin_search(1'b1);
              end else if (integrator_code[11:7] <= 5'd2 && band != 6'd0) begin
                // BAND HOP: one band down, the code up by 16 units
                state         <= HOP;
                step          <= '0;
                run           <= 1'b0;
                detect_enable <= 1'b0;
                band          <= band - 6'd1;
                load          <= 1'b1;
                load_code     <= integrator_code + 12'd2048;
              end else if (integrator_code[11:7] >= 5'd29 && band != 6'd63) begin
                state         <= HOP;
                step          <= '0;
                run           <= 1'b0;
                detect_enable <= 1'b0;
                band          <= band + 6'd1;
                load          <= 1'b1;
                load_code     <= integrator_code - 12'd2048;
              end
            end
          end

          HOP: begin
            // Four open cycles read the drift that the band step's error
            // leaves. A reading out of the TDC's range goes to the slide,
            // because the acquire can't pull fb in while its integrator is
            // frozen.
            step <= step + 8'd1;
            case (step)
              8'd4: begin
                first_error <= error;
                if (saturated)
                  start_slide();
              end
              8'd5: error_one <= error;
              8'd6: begin
                error_two <= error;
                if (saturated) begin
                  start_slide();
                end else if (fast_drift) begin
                  state         <= ACQUIRE;
                  step          <= '0;
                  run           <= 1'b1;
                  detect_enable <= 1'b1;
                  start_drift(error, 3'd1);
                end
              end
              8'd8: begin
                if (saturated) begin
                  start_slide();
                end else begin
                  state         <= ACQUIRE;
                  step          <= '0;
                  run           <= 1'b1;
                  detect_enable <= 1'b1;
                  start_drift(error, 3'd2);
                end
              end
              default: ;
            endcase
          end

          HOLD: begin
            if (!ref_lost) begin
              // Back to the check on the integrator's code and the K_hat in
              // use; a slide offset or trim step is not carried.
              state       <= SETTLE;
              step        <= '0;
              part        <= '0;
              gains_start <= 1'b1;
              load        <= 1'b1;
              load_code   <= integrator_code;
            end
          end

          default: begin
            // FAIL: parked with the loop open
            state         <= FAIL;
            run           <= 1'b0;
            slide         <= 1'b0;
            offset        <= '0;
            detect_enable <= 1'b0;
          end
        endcase
      end
    end
  end

  task automatic start_slide;
    state           <= SLIDE;
    step            <= '0;
    part            <= '0;
    slide_cycles    <= '0;
    speed_shift     <= '0;
    approach_cycles <= '0;
    slide           <= 1'b1;
    offset          <= slide_offset;
  endtask

  // The slide ends at abs(e) <= 2: the loop closes at once, or after a final
  // centre.
  task automatic end_slide;
    step <= 8'd1;
    if (!saturated && error <= 5'sd2 && error >= -5'sd2) begin
      state         <= ACQUIRE;
      step          <= '0;
      run           <= 1'b1;
      detect_enable <= 1'b1;
    end else begin
      part            <= 3'd2;
      approach_cycles <= '0;
    end
  endtask

  // Drift over 1, 2 or 4 cycles from the first reading of the measure to
  // this one; a later fb wants a higher code.
  task automatic start_drift(input logic signed [4:0] last, input logic [2:0] halvings);
    logic signed [5:0] drift;
    drift = 6'(last) - 6'(first_error);
    drift_magnitude <= 5'(drift < 0 ? -drift : drift);
    drift_pending   <= drift != '0;
    drift_halvings <= halvings;
    drift_negative <= drift < 0;
  endtask

  function automatic logic [15:0] khat_estimate(input logic [31:0] value, input logic [2:0] shift);
    logic [31:0] scaled;
    scaled = (value << shift) >> 7;
    return (scaled[31:16] != '0) ? 16'hffff : scaled[15:0];
  endfunction

endmodule
