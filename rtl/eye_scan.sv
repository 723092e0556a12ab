// Eye scan of the monitor against the data bit it actually samples, over phase select, delay and threshold.
module eye_scan #(
  // Words from a setting change to the first monitor word sampled with it: the word being
  // sampled, the monitor's own 1:4 and capture, and rx_deser take about four.
  parameter int unsigned SETTLE_WORDS = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,            // pulse, wins over start
  input  logic [31:0] word,
  input  logic [7:0]  mword,
  input  logic [15:0] words_per_point,
  input  logic [3:0]  phase_mask,       // phase selects scanned
  input  logic [6:0]  dly_step,         // delay codes between columns, 0 taken as 1
  input  logic [7:0]  thr_step,         // threshold codes between points, 0 taken as 1
  output logic [1:0]  mph,
  output logic [6:0]  mdly,
  output logic        medge,
  output logic [7:0]  thr,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [6:0]  codes_per_ui,
  output logic [1:0]  centre_mph,
  output logic [6:0]  centre_mdly,
  output logic [6:0]  eye_width,        // delay codes, outermost open columns at zero threshold
  output logic [7:0]  eye_height,       // threshold codes, tallest open column of that run
  output logic        point_valid,
  output logic [7:0]  point_thr,
  output logic [1:0]  point_mph,
  output logic [6:0]  point_mdly,
  output logic [15:0] point_errors
);

  localparam int unsigned OFFSETS      = 64;
  localparam int unsigned SEARCH_WORDS = 127;   // keeps a tally within 10 bits
  localparam logic [7:0]  ZERO_THR     = 8'd128;

  // DATA HISTORY
  // The monitor word is held one word behind the newest data word, so offset o compares
  // monitor bit j with history bit 4j + o, from 32 bits before the same position to 31 after.
  logic [95:0] history;           // three words, oldest in bits 31:0
  logic [7:0]  mword_held;
  logic [7:0]  mword_late;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history    <= '0;
      mword_held <= '0;
      mword_late <= '0;
    end else begin
      history    <= {word, history[95:32]};
      mword_held <= mword;
      mword_late <= mword_held;
    end

  function automatic logic [7:0] data_at(input logic [95:0] bits, input logic [5:0] offset);
    logic [7:0] picked;
    for (int j = 0; j < 8; j++)
      picked[j] = bits[7'(4 * j) + 7'(offset)];
    return picked;
  endfunction

  function automatic logic [3:0] count_ones(input logic [7:0] bits);
    logic [3:0] total;
    total = '0;
    for (int i = 0; i < 8; i++)
      total = total + 4'(bits[i]);
    return total;
  endfunction

  // Mismatch counts of every offset are kept as bit planes, one vector across the offsets for
  // each bit of the count, and added by bitwise full adders. The hardware is the same 64 adders,
  // and Icarus runs the planes several times faster than 64 separate counters.
  localparam int unsigned TALLY_BITS = 10;

  typedef logic [TALLY_BITS-1:0][OFFSETS-1:0] planes_t;

  planes_t tally;

  function automatic planes_t add_word(input planes_t count, input logic [95:0] bits,
                                       input logic [7:0] monitor);
    logic [7:0][OFFSETS-1:0] differ;
    logic [3:0][OFFSETS-1:0] ones;
    logic [OFFSETS-1:0]      sum_a, carry_a, sum_b, carry_b, carry_c, sum_d, carry_d, carry_e;
    logic [OFFSETS-1:0]      addend, carry;
    planes_t                 total;
    for (int j = 0; j < 8; j++)
      differ[j] = bits[4 * j +: OFFSETS] ^ {OFFSETS{monitor[j]}};

    // Eight mismatch bits to a 4-bit count
    sum_a   = differ[0] ^ differ[1] ^ differ[2];
    carry_a = (differ[0] & differ[1]) | (differ[2] & (differ[0] ^ differ[1]));
    sum_b   = differ[3] ^ differ[4] ^ differ[5];
    carry_b = (differ[3] & differ[4]) | (differ[5] & (differ[3] ^ differ[4]));
    carry_c = differ[6] & differ[7];
    carry_e = (sum_a & sum_b) | ((differ[6] ^ differ[7]) & (sum_a ^ sum_b));
    sum_d   = carry_a ^ carry_b ^ carry_c;
    carry_d = (carry_a & carry_b) | (carry_c & (carry_a ^ carry_b));
    ones[0] = sum_a ^ sum_b ^ differ[6] ^ differ[7];
    ones[1] = sum_d ^ carry_e;
    ones[2] = carry_d ^ (sum_d & carry_e);
    ones[3] = carry_d & sum_d & carry_e;

    // Running count plus the word's
    carry = '0;
    for (int b = 0; b < TALLY_BITS; b++) begin
      addend   = (b < 4) ? ones[b] : '0;
      total[b] = count[b] ^ addend ^ carry;
      carry    = (count[b] & addend) | (carry & (count[b] ^ addend));
    end
    return total;
  endfunction

  // Count of the lowest offset but i, while the scan shifts the planes down four at a time
  function automatic logic [TALLY_BITS-1:0] tally_of(input planes_t count, input logic [1:0] lane);
    logic [TALLY_BITS-1:0] value;
    logic [OFFSETS-1:0]    plane;
    for (int b = 0; b < TALLY_BITS; b++) begin
      plane    = count[b];
      value[b] = plane[6'(lane)];
    end
    return value;
  endfunction

  // POINT ENGINE
  // A search point tallies every offset at once and ends with the offset of fewest mismatches,
  // found four offsets a cycle as the counts shift down. A measure point counts mismatches at
  // one given offset.
  typedef enum logic [1:0] {E_IDLE, E_SETTLE, E_COUNT, E_SCAN} engine_t;

  engine_t              engine;
  logic                 point_start;
  logic                 point_search;
  logic                 point_done;
  logic [5:0]           compare_offset;
  logic [15:0]          engine_count;
  logic [15:0]          errors;
  logic [3:0]           scan_group;
  logic [9:0]           best_tally;
  logic [5:0]           best_offset;
  logic [6:0]           search_words;

  assign search_words = (words_per_point > 16'(SEARCH_WORDS)) ? 7'(SEARCH_WORDS)
                                                              : words_per_point[6:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      engine       <= E_IDLE;
      engine_count <= '0;
      errors       <= '0;
      scan_group   <= '0;
      best_tally   <= '0;
      best_offset  <= '0;
      point_done   <= 1'b0;
      tally        <= '0;
    end else if (abort) begin
      engine     <= E_IDLE;
      point_done <= 1'b0;
    end else begin
      point_done <= 1'b0;
      case (engine)
        E_IDLE:
          if (point_start) begin
            engine_count <= 16'(SETTLE_WORDS);
            engine       <= E_SETTLE;
          end

        E_SETTLE:
          if (engine_count == 0) begin
            errors       <= '0;
            engine_count <= point_search ? 16'(search_words) : words_per_point;
            engine       <= E_COUNT;
            tally        <= '0;
          end else begin
            engine_count <= engine_count - 1'b1;
          end

        E_COUNT:
          if (engine_count == 0) begin
            if (point_search) begin
              scan_group  <= '0;
              best_tally  <= '1;
              best_offset <= '0;
              engine      <= E_SCAN;
            end else begin
              point_done <= 1'b1;
              engine     <= E_IDLE;
            end
          end else begin
            engine_count <= engine_count - 1'b1;
            if (point_search)
              tally <= add_word(tally, history, mword_late);
            else if (errors > 16'hffff - 16'd8)
              errors <= 16'hffff;
            else
              errors <= errors + 16'(count_ones(mword_late ^ data_at(history, compare_offset)));
          end

        E_SCAN: begin
          logic [9:0] group_tally;
          logic [5:0] group_offset;
          group_tally  = best_tally;
          group_offset = best_offset;
          for (int i = 0; i < 4; i++)
            if (tally_of(tally, 2'(i)) < group_tally) begin
              group_tally  = tally_of(tally, 2'(i));
              group_offset = {scan_group, 2'(i)};
            end
          for (int b = 0; b < TALLY_BITS; b++)
            tally[b] <= tally[b] >> 4;
          best_tally  <= group_tally;
          best_offset <= group_offset;
          scan_group  <= scan_group + 1'b1;
          if (scan_group == 4'd15) begin
            point_done <= 1'b1;
            engine     <= E_IDLE;
          end
        end

        default:
          engine <= E_IDLE;
      endcase
    end

  // RESULT
  // The widest run of columns open at zero threshold gives the centre, width and height. Runs of
  // different phase selects are compared in UI, because their codes per UI can differ.
  logic        found;
  logic [6:0]  best_width;
  logic [1:0]  best_mph;
  logic [6:0]  best_mdly;
  logic        best_edge;
  logic [7:0]  best_height;
  logic [6:0]  best_cpu;
  logic [6:0]  run_width;
  logic        wider;

  // SCAN CONTROL
  typedef enum logic [3:0] {
    C_IDLE, C_EDGE_POINT, C_EDGE_END, C_SECOND_PASS, C_COLUMN_SEARCH, C_THRESHOLD_POINT,
    C_COLUMN_END, C_PHASE_END, C_RESULT, C_FINISH
  } control_t;

  control_t    control;
  logic [1:0]  phase;
  logic [1:0]  next_phase;
  logic [1:0]  first_phase;
  logic        any_phase_after;
  logic [3:0]  scan_mask;         // phase_mask held from the start
  logic [3:0]  phase_ok;          // phase selects with a window for the second pass
  logic        second_pass;
  logic [3:0]  active_mask;
  logic [6:0]  delay_step;
  logic [7:0]  threshold_step;

  // Crossings and word jumps along one edge's delay sweep, positions as sums of two codes
  logic        have_clean;
  logic [6:0]  last_clean_code;
  logic [5:0]  last_clean_offset;
  logic [2:0]  crossings;       // counted on past two, so a step back after them undoes the right one
  logic [7:0]  first_crossing;
  logic [7:0]  second_crossing;
  logic        jumped;
  logic [7:0]  jump_at;
  logic        clean;
  logic [6:0]  offset_change;
  logic        word_jump;
  logic        data_crossing;
  logic        step_back;
  logic [7:0]  between;

  // Rising edge results, kept while the falling edge runs
  logic        rise_usable;
  logic [7:0]  rise_first;
  logic [7:0]  rise_second;
  logic        rise_jumped;
  logic [7:0]  rise_jump_at;
  logic        fall_usable;
  logic [9:0]  rise_distance;
  logic [9:0]  fall_distance;
  logic        pick_rise;

  // Per phase select: the chosen edge and the delay codes of one UI, crossing to crossing
  logic        phase_edge [4];
  logic [6:0]  window_low [4];
  logic [6:0]  window_high [4];
  logic [6:0]  phase_cpu [4];

  // Column and run of open columns in the second pass
  logic        going_down;
  logic        down_open;
  logic        up_open;
  logic        column_open;
  logic [7:0]  lower_open;
  logic [7:0]  upper_open;
  logic        in_run;
  logic [6:0]  run_start;
  logic [1:0]  run_phase;
  logic [6:0]  run_end;
  logic [7:0]  run_height;
  logic        close_run;
  logic [7:0]  next_code;
  logic [8:0]  threshold_up;

  assign delay_step     = (dly_step == 0) ? 7'd1 : dly_step;
  assign threshold_step = (thr_step == 0) ? 8'd1 : thr_step;
  assign next_code      = {1'b0, mdly} + {1'b0, delay_step};
  assign threshold_up   = {1'b0, thr} + {1'b0, threshold_step};

  always_comb
    if (control == C_IDLE)
      active_mask = phase_mask;
    else if (second_pass)
      active_mask = scan_mask & phase_ok;
    else
      active_mask = scan_mask;

  always_comb begin
    first_phase = 2'd3;
    for (int k = 3; k >= 0; k--)
      if (active_mask[k])
        first_phase = 2'(k);
  end

  always_comb begin
    any_phase_after = 1'b0;
    next_phase  = '0;
    for (int k = 3; k >= 0; k--)
      if (active_mask[k] && k > int'(phase)) begin
        any_phase_after = 1'b1;
        next_phase  = 2'(k);
      end
  end

  // A code is clean when fewer than one decision in eight mismatches at the best offset.
  // Between two clean codes the best offset steps by one at a data crossing and by about
  // a word (16 bits) where the capture edge takes the monitor word one ck1g6 period later.
  // The monitor's word clock is retimed from ck1g6 on its own clock, so where that retiming
  // edge passes ck1g6 the word's framing moves by one decision, an offset step of 4, which
  // may come between the same two clean codes as a crossing.
  assign clean         = best_tally < {3'd0, search_words};
  assign offset_change = {1'b0, best_offset} - {1'b0, last_clean_offset};
  assign word_jump     = $signed(offset_change) >= 7'sd8 || $signed(offset_change) <= -7'sd8;
  assign data_crossing = offset_change == 7'd1 || offset_change == 7'd5 || offset_change == 7'h7d ||
                         (word_jump && offset_change[3:0] == 4'd1);
  assign step_back     = offset_change == 7'h7f || offset_change == 7'd3 || offset_change == 7'h7b ||
                         (word_jump && offset_change[3:0] == 4'hf);
  assign between       = {1'b0, last_clean_code} + {1'b0, mdly};

  function automatic logic [9:0] distance(input logic [7:0] jump, input logic [7:0] first,
                                          input logic [7:0] second);
    logic [9:0] twice_jump;
    logic [9:0] eye_middle;
    twice_jump = {1'b0, jump, 1'b0};
    eye_middle = 10'(first) + 10'(second);
    return (twice_jump > eye_middle) ? twice_jump - eye_middle : eye_middle - twice_jump;
  endfunction

  assign fall_usable   = crossings >= 3'd2;
  assign rise_distance = distance(rise_jump_at, rise_first, rise_second);
  assign fall_distance = distance(jump_at, first_crossing, second_crossing);
  always_comb
    if (!rise_usable)
      pick_rise = 1'b0;
    else if (!fall_usable || !rise_jumped)
      pick_rise = 1'b1;
    else if (!jumped)
      pick_rise = 1'b0;
    else
      pick_rise = rise_distance >= fall_distance;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      control           <= C_IDLE;
      phase             <= '0;
      mph               <= '0;
      mdly              <= '0;
      medge             <= 1'b0;
      thr               <= ZERO_THR;
      busy              <= 1'b0;
      done              <= 1'b0;
      fail              <= 1'b0;
      point_start       <= 1'b0;
      point_search      <= 1'b0;
      compare_offset    <= '0;
      point_valid       <= 1'b0;
      point_thr         <= '0;
      point_mph         <= '0;
      point_mdly        <= '0;
      point_errors      <= '0;
      have_clean        <= 1'b0;
      last_clean_code   <= '0;
      last_clean_offset <= '0;
      crossings         <= '0;
      first_crossing    <= '0;
      second_crossing   <= '0;
      jumped            <= 1'b0;
      jump_at           <= '0;
      rise_usable       <= 1'b0;
      rise_first        <= '0;
      rise_second       <= '0;
      rise_jumped       <= 1'b0;
      rise_jump_at      <= '0;
      going_down        <= 1'b0;
      down_open         <= 1'b0;
      up_open           <= 1'b0;
      column_open       <= 1'b0;
      lower_open        <= '0;
      upper_open        <= '0;
      in_run            <= 1'b0;
      run_start         <= '0;
      run_phase         <= '0;
      run_end           <= '0;
      run_height        <= '0;
      close_run         <= 1'b0;
      scan_mask         <= '0;
      phase_ok          <= '0;
      second_pass       <= 1'b0;
      for (int k = 0; k < 4; k++) begin
        phase_edge[k]  <= 1'b0;
        window_low[k]  <= '0;
        window_high[k] <= '0;
        phase_cpu[k]   <= '0;
      end
    end else if (abort) begin
      control      <= C_IDLE;
      phase        <= '0;
      mph          <= '0;
      mdly         <= '0;
      medge        <= 1'b0;
      thr          <= ZERO_THR;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      point_start  <= 1'b0;
      point_search <= 1'b0;
      point_valid  <= 1'b0;
      point_thr    <= '0;
      point_mph    <= '0;
      point_mdly   <= '0;
      point_errors <= '0;
      in_run       <= 1'b0;
      close_run    <= 1'b0;
      second_pass  <= 1'b0;
    end else begin
      point_start <= 1'b0;
      point_valid <= 1'b0;
      close_run   <= 1'b0;
      case (control)
        C_IDLE:
          if (start) begin
            busy         <= 1'b1;
            done         <= 1'b0;
            fail         <= 1'b0;
            in_run       <= 1'b0;
            have_clean   <= 1'b0;
            crossings    <= '0;
            jumped       <= 1'b0;
            medge        <= 1'b0;
            mdly         <= '0;
            thr          <= ZERO_THR;
            point_search <= 1'b1;
            scan_mask    <= phase_mask;
            phase_ok     <= '0;
            second_pass  <= 1'b0;
            if (phase_mask == 0) begin
              fail    <= 1'b1;
              control <= C_FINISH;
            end else begin
              phase       <= first_phase;
              mph         <= first_phase;
              point_start <= 1'b1;
              control     <= C_EDGE_POINT;
            end
          end

        // FIRST PASS: every delay code at zero threshold, rising then falling capture
        C_EDGE_POINT:
          if (point_done) begin
            if (clean) begin
              have_clean        <= 1'b1;
              last_clean_code   <= mdly;
              last_clean_offset <= best_offset;
              if (have_clean && word_jump && !jumped) begin
                jumped  <= 1'b1;
                jump_at <= between;
              end
              if (have_clean && data_crossing) begin
                if (crossings == 3'd0)
                  first_crossing <= between;
                else if (crossings == 3'd1)
                  second_crossing <= between;
                if (crossings != 3'd7)
                  crossings <= crossings + 1'b1;
              end
              // A step back by one bit undoes the last crossing, so a delay code that samples
              // late on its own is not counted as a crossing.
              if (have_clean && step_back && crossings != 3'd0)
                crossings <= crossings - 1'b1;
            end
            if (mdly == 7'd127) begin
              control <= C_EDGE_END;
            end else begin
              mdly        <= mdly + 1'b1;
              point_start <= 1'b1;
            end
          end

        C_EDGE_END:
          if (!medge) begin
            rise_usable  <= crossings >= 3'd2;
            rise_first   <= first_crossing;
            rise_second  <= second_crossing;
            rise_jumped  <= jumped;
            rise_jump_at <= jump_at;
            have_clean   <= 1'b0;
            crossings    <= '0;
            jumped       <= 1'b0;
            medge        <= 1'b1;
            mdly         <= '0;
            point_start  <= 1'b1;
            control      <= C_EDGE_POINT;
          end else begin
            // A phase select with no two crossings on either edge is left out and fails the scan
            if (!rise_usable && !fall_usable)
              fail <= 1'b1;
            else
              phase_ok[phase] <= 1'b1;
            phase_edge[phase]  <= !pick_rise;
            window_low[phase]  <= pick_rise ? 7'((rise_first + 8'd1) >> 1)
                                            : 7'((first_crossing + 8'd1) >> 1);
            window_high[phase] <= pick_rise ? 7'(rise_second >> 1) : 7'(second_crossing >> 1);
            phase_cpu[phase]   <= pick_rise ? 7'((rise_second - rise_first + 8'd1) >> 1)
                                            : 7'((second_crossing - first_crossing + 8'd1) >> 1);
            have_clean <= 1'b0;
            crossings  <= '0;
            jumped     <= 1'b0;
            medge      <= 1'b0;
            mdly       <= '0;
            if (any_phase_after) begin
              phase       <= next_phase;
              mph         <= next_phase;
              point_start <= 1'b1;
              control     <= C_EDGE_POINT;
            end else begin
              second_pass <= 1'b1;
              control     <= C_SECOND_PASS;
            end
          end

        // SECOND PASS: per column, the offset at zero threshold, then thresholds outward from zero
        C_COLUMN_SEARCH:
          if (point_done) begin
            compare_offset <= best_offset;
            point_search   <= 1'b0;
            going_down     <= 1'b1;
            thr            <= ZERO_THR;
            point_start    <= 1'b1;
            control        <= C_THRESHOLD_POINT;
          end

        C_THRESHOLD_POINT:
          if (point_done) begin
            point_valid  <= 1'b1;
            point_thr    <= thr;
            point_mph    <= mph;
            point_mdly   <= mdly;
            point_errors <= errors;
            if (thr == ZERO_THR) begin
              column_open <= errors == 0;
              down_open   <= errors == 0;
              up_open     <= errors == 0;
              lower_open  <= ZERO_THR;
              upper_open  <= ZERO_THR;
            end else if (going_down) begin
              if (down_open && errors == 0)
                lower_open <= thr;
              else
                down_open <= 1'b0;
            end else begin
              if (up_open && errors == 0)
                upper_open <= thr;
              else
                up_open <= 1'b0;
            end

            if (going_down && thr >= threshold_step) begin
              thr         <= thr - threshold_step;
              point_start <= 1'b1;
            end else if (going_down && {1'b0, ZERO_THR} + {1'b0, threshold_step} <= 9'd255) begin
              going_down  <= 1'b0;
              thr         <= ZERO_THR + threshold_step;
              point_start <= 1'b1;
            end else if (!going_down && threshold_up <= 9'd255) begin
              thr         <= threshold_up[7:0];
              point_start <= 1'b1;
            end else begin
              control <= C_COLUMN_END;
            end
          end

        C_COLUMN_END: begin
          if (column_open) begin
            in_run  <= 1'b1;
            run_end <= mdly;
            if (!in_run) begin
              run_start  <= mdly;
              run_phase  <= phase;
              run_height <= upper_open - lower_open;
            end else if (upper_open - lower_open > run_height) begin
              run_height <= upper_open - lower_open;
            end
          end else if (in_run) begin
            in_run    <= 1'b0;
            close_run <= 1'b1;
          end
          thr <= ZERO_THR;
          if (next_code <= {1'b0, window_high[phase]}) begin
            mdly         <= next_code[6:0];
            point_search <= 1'b1;
            point_start  <= 1'b1;
            control      <= C_COLUMN_SEARCH;
          end else begin
            control <= C_PHASE_END;
          end
        end

        C_SECOND_PASS:
          if (active_mask == 0) begin
            control <= C_FINISH;
          end else begin
            phase        <= first_phase;
            mph          <= first_phase;
            medge        <= phase_edge[first_phase];
            mdly         <= window_low[first_phase];
            thr          <= ZERO_THR;
            point_search <= 1'b1;
            point_start  <= 1'b1;
            control      <= C_COLUMN_SEARCH;
          end

        C_PHASE_END: begin
          if (in_run) begin
            in_run    <= 1'b0;
            close_run <= 1'b1;
          end
          if (any_phase_after) begin
            phase        <= next_phase;
            mph          <= next_phase;
            medge        <= phase_edge[next_phase];
            mdly         <= window_low[next_phase];
            thr          <= ZERO_THR;
            point_search <= 1'b1;
            point_start  <= 1'b1;
            control      <= C_COLUMN_SEARCH;
          end else begin
            control <= C_RESULT;
          end
        end

        // One cycle for the last run to reach the result
        C_RESULT:
          control <= C_FINISH;

        C_FINISH: begin
          busy    <= 1'b0;
          done    <= 1'b1;
          fail    <= fail || !found;
          mph     <= best_mph;
          mdly    <= best_mdly;
          medge   <= best_edge;
          thr     <= ZERO_THR;
          control <= C_IDLE;
        end

        default:
          control <= C_IDLE;
      endcase
    end

  assign run_width = run_end - run_start;
  assign wider     = 14'(run_width) * 14'(best_cpu) > 14'(best_width) * 14'(phase_cpu[run_phase]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      found       <= 1'b0;
      best_width  <= '0;
      best_mph    <= '0;
      best_mdly   <= '0;
      best_edge   <= 1'b0;
      best_height <= '0;
      best_cpu    <= '0;
    end else if (abort || (control == C_IDLE && start)) begin
      found       <= 1'b0;
      best_width  <= '0;
      best_mph    <= '0;
      best_mdly   <= '0;
      best_edge   <= 1'b0;
      best_height <= '0;
      best_cpu    <= '0;
    end else if (close_run && (!found || wider)) begin
      found       <= 1'b1;
      best_width  <= run_width;
      best_mph    <= run_phase;
      best_mdly   <= 7'((8'(run_start) + 8'(run_end)) >> 1);
      best_edge   <= phase_edge[run_phase];
      best_height <= run_height;
      best_cpu    <= phase_cpu[run_phase];
    end

  assign codes_per_ui = best_cpu;
  assign centre_mph   = best_mph;
  assign centre_mdly  = best_mdly;
  assign eye_width    = best_width;
  assign eye_height   = best_height;

endmodule
