// Eye scan of the monitor against the data bit it actually samples, over phase select, delay and threshold.
module eye_scan #(
  // Words from a setting change to the first monitor word sampled with it: the word being
  // sampled, the monitor's own 1:4 and capture, and rx_deser take about four.
  parameter int unsigned SETTLE_WORDS = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  /* verilator lint_off SYMRSVDWORD */
  input  logic        abort,            // pulse, wins over start
  /* verilator lint_on SYMRSVDWORD */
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

  localparam int unsigned SEARCH_WORDS = 127;   // keeps a tally within 10 bits
  localparam int unsigned LAST_GROUP   = 15;    // 64 offsets in groups of four
  localparam int unsigned LAST_AROUND  = 4;
  localparam logic [7:0]  ZERO_THR     = 8'd128;

  // DATA HISTORY
  // Offset o compares monitor bit j with data bit 4j + o of a stream that starts 32 bits before
  // the monitor word's own position. Offsets from 32 up pair the monitor word held two words
  // with history bit 4j + o - 32. Offsets below 32 pair the word held one word with history bit
  // 4j + o, which gives the same pairs a word earlier, so two words of history serve all 64.
  logic [63:0] history;           // two words, oldest in bits 31:0
  logic [7:0]  mword_held;
  logic [7:0]  mword_late;

  always_ff @(posedge clk) begin
    history    <= {word, history[63:32]};
    mword_held <= mword;
    mword_late <= mword_held;
  end

  function automatic logic majority(input logic a, input logic b, input logic c);
    return (a & b) | (c & (a ^ b));
  endfunction

  // Eight mismatch bits to a count, by full and half adders
  function automatic logic [3:0] count_ones(input logic [7:0] bits);
    logic sum_a, carry_a, sum_b, carry_b, sum_c, carry_c, carry_d, sum_e, carry_e, carry_f;
    sum_a   = bits[0] ^ bits[1] ^ bits[2];
    carry_a = majority(bits[0], bits[1], bits[2]);
    sum_b   = bits[3] ^ bits[4] ^ bits[5];
    carry_b = majority(bits[3], bits[4], bits[5]);
    sum_c   = sum_a ^ sum_b ^ bits[6];
    carry_c = majority(sum_a, sum_b, bits[6]);
    carry_d = sum_c & bits[7];
    sum_e   = carry_a ^ carry_b ^ carry_c;
    carry_e = majority(carry_a, carry_b, carry_c);
    carry_f = sum_e & carry_d;
    return {carry_e & carry_f, carry_e ^ carry_f, sum_e ^ carry_d, sum_c ^ bits[7]};
  endfunction

  // POINT ENGINE
  // A search point tallies a group of four neighbouring offsets at a time, which hold each
  // sampler once. Once a clean offset is known, the first group of the next point holds it, one
  // below and two above (a crossing or a step back). Only if all four miss in more than a
  // quarter of the decisions, so the data has moved elsewhere, does it try the groups around a
  // framing step (4) and a word jump (16), and without a clean offset it searches all 16 groups
  // at the next point. A measure point counts mismatches at one given offset.
  typedef enum logic [1:0] {E_IDLE, E_SETTLE, E_COUNT, E_COMPARE} engine_t;

  engine_t         engine;
  logic            point_start;
  logic            point_search;
  logic            point_fresh;      // first point of a sweep, nothing to track yet
  logic            point_done;
  logic [15:0]     engine_count;
  logic [15:0]     errors;           // sampler 0 while searching
  logic [9:0]      tally [1:3];
  logic [1:0]      lane;
  logic [9:0]      lane_tally;
  logic [5:0]      lane_offset;
  logic            lower;
  logic [9:0]      running_tally;
  logic [5:0]      running_offset;
  logic [9:0]      best_tally;
  logic [5:0]      best_offset;
  logic [6:0]      search_words;
  logic [8:0]      quarter_words;    // a quarter of the decisions missed
  logic            locked;
  logic [5:0]      track;
  logic            full_search;
  logic [3:0]      group;
  logic [5:0]      window_next;
  logic [5:0]      window_base;
  logic [3:0][3:0] ones;
  logic            hit;
  logic            point_clean;      // hit of the point's last group
  logic            last_group;

  assign search_words  = (words_per_point > 16'(SEARCH_WORDS)) ? 7'(SEARCH_WORDS)
                                                               : words_per_point[6:0];
  assign quarter_words = {1'b0, search_words, 1'b0};

  // Group of four offsets: the tracked one less one, then 4 and 16 either side, or 4 * group
  always_comb begin
    logic signed [7:0] shift;
    logic signed [7:0] around;
    case (group)
      4'd0:    shift = -8'sd1;
      4'd1:    shift = -8'sd5;
      4'd2:    shift = 8'sd3;
      4'd3:    shift = -8'sd17;
      default: shift = 8'sd15;
    endcase
    around = $signed({2'b00, track}) + shift;
    if (!point_search)
      window_next = best_offset;
    else if (full_search)
      window_next = {group, 2'b00};
    else if (around < 0)
      window_next = '0;
    else if (around > 8'sd60)
      window_next = 6'd60;
    else
      window_next = 6'(around);
  end

  // The group's first offset is registered to keep its adder out of the counting path, so a new
  // group waits a cycle in E_SETTLE before it counts.
  always_ff @(posedge clk)
    window_base <= window_next;

  // Each sampler's decisions, from the first one its offset in the group compares. Offsets
  // past 63 only come up for the samplers a measure point ignores.
  logic [7:0] monitor;
  logic [3:0] wrapped;            // samplers below the group's first, one decision on

  assign monitor = window_base[5] ? mword_late : mword_held;
  assign wrapped = (4'd1 << window_base[1:0]) - 4'd1;

  for (genvar s = 0; s < 4; s++) begin : sampler
    logic [15:0] decisions;
    logic [7:0]  aligned;
    logic [3:0]  first;
    for (genvar m = 0; m < 16; m++) begin : decision
      assign decisions[m] = history[4 * m + s];
    end
    assign first   = {1'b0, window_base[4:2]} + 4'(wrapped[s]);
    assign aligned = 8'(decisions >> first);
    assign ones[s] = count_ones(aligned ^ monitor);
  end

  // The group's four tallies go through one comparator, a sampler a cycle
  assign lane_tally     = (lane == 0) ? 10'(errors) : tally[lane];
  assign lane_offset    = {window_base[5:2] + 4'(lane < window_base[1:0]), lane};
  assign lower          = lane_tally < best_tally;
  assign running_tally  = lower ? lane_tally : best_tally;
  assign running_offset = lower ? lane_offset : best_offset;
  assign hit            = running_tally < {3'd0, search_words};
  assign last_group     = full_search ? group == 4'(LAST_GROUP)
                                      : group == 4'(LAST_AROUND) ||
                                        (group == 0 && running_tally <= {1'b0, quarter_words});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      engine     <= E_IDLE;
      point_done <= 1'b0;
    end else if (abort) begin
      engine     <= E_IDLE;
      point_done <= 1'b0;
    end else begin
      point_done <= 1'b0;
      case (engine)
        E_IDLE:
          if (point_start)
            engine <= E_SETTLE;
        E_SETTLE:
          if (engine_count == 0)
            engine <= E_COUNT;
        E_COUNT:
          if (engine_count == 0) begin
            if (point_search) begin
              engine <= E_COMPARE;
            end else begin
              engine     <= E_IDLE;
              point_done <= 1'b1;
            end
          end
        E_COMPARE:
          if (lane == 2'd3) begin
            if (hit || last_group) begin
              engine     <= E_IDLE;
              point_done <= 1'b1;
            end else begin
              engine <= E_SETTLE;
            end
          end
        default:
          engine <= E_IDLE;
      endcase
    end

  always_ff @(posedge clk)
    case (engine)
      E_IDLE:
        if (point_start) begin
          engine_count <= 16'(SETTLE_WORDS);
          best_tally   <= '1;
          group        <= '0;
          lane         <= '0;
          full_search  <= point_fresh || !locked;
          locked       <= locked && !point_fresh;
        end

      E_SETTLE:
        if (engine_count == 0) begin
          engine_count <= point_search ? 16'(search_words) : words_per_point;
          errors       <= '0;
          for (int i = 1; i < 4; i++)
            tally[i] <= '0;
        end else begin
          engine_count <= engine_count - 1'b1;
        end

      E_COUNT:
        if (engine_count != 0) begin
          engine_count <= engine_count - 1'b1;
          if (errors > 16'hffff - 16'd8)
            errors <= 16'hffff;
          else
            errors <= errors + 16'(point_search ? ones[0] : ones[window_base[1:0]]);
          for (int i = 1; i < 4; i++)
            tally[i] <= tally[i] + 10'(ones[i]);
        end

      // Later groups of the same point need no settling, only the cycle for window_base
      E_COMPARE: begin
        lane        <= lane + 1'b1;
        best_tally  <= running_tally;
        best_offset <= running_offset;
        if (lane == 2'd3) begin
          point_clean <= hit;
          if (hit) begin
            locked <= 1'b1;
            track  <= running_offset;
          end else if (last_group && group == 4'(LAST_AROUND)) begin
            locked <= 1'b0;
          end
          engine_count <= '0;
          group        <= group + 1'b1;
        end
      end

      default: ;
    endcase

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

  // SCAN CONTROL
  // Each phase select has its first pass, both capture edges over every delay code at zero
  // threshold, and then its second pass over the UI found, before the next phase select.
  typedef enum logic [3:0] {
    C_IDLE, C_EDGE_POINT, C_EDGE_END, C_COLUMN_SEARCH, C_THRESHOLD_POINT, C_COLUMN_END,
    C_PHASE_END, C_RESULT, C_FINISH
  } control_t;

  control_t    control;
  logic [1:0]  first_phase;
  logic [1:0]  next_phase;
  logic        any_phase_after;
  logic [3:0]  scan_mask;         // phase_mask held from the start
  logic [3:0]  active_mask;
  logic [6:0]  delay_step;
  logic [7:0]  threshold_step;
  logic        result_busy;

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
  logic [7:0]  between;         // the last clean code and this one, summed a cycle ahead

  // Rising edge results, kept while the falling edge runs
  logic        rise_usable;
  logic [7:0]  rise_first;
  logic [7:0]  rise_second;
  logic        rise_jumped;
  logic [8:0]  rise_distance;
  logic        fall_usable;
  logic [8:0]  edge_distance;
  logic        pick_rise;
  logic        chosen_rise;
  logic [7:0]  chosen_first;
  logic [7:0]  chosen_second;

  // Window of one UI, crossing to crossing, of the phase select being scanned. The testbenches
  // read every phase select's low code after the scan, so window_low keeps them all, and
  // synthesis removes it because nothing else reads it.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0]  window_low [4];
  /* verilator lint_on UNUSEDSIGNAL */
  logic [6:0]  window_high;
  logic [6:0]  window_cpu;

  // Column and run of open columns in the second pass
  logic        first_column;
  logic        going_down;
  logic        down_open;
  logic        up_open;
  logic        column_open;
  logic [7:0]  open_height;       // threshold codes open on both sides of zero
  logic        in_run;
  logic [6:0]  run_start;
  logic [6:0]  run_end;
  logic [7:0]  run_height;
  logic        close_run;
  logic [7:0]  next_code;
  logic [8:0]  threshold_move;    // bit 8 set when the step leaves 0 to 255
  logic        step_down;
  logic        turn_up;
  logic        step_up;

  assign delay_step     = (dly_step == 0) ? 7'd1 : dly_step;
  assign threshold_step = (thr_step == 0) ? 8'd1 : thr_step;
  assign next_code      = {1'b0, mdly} + {1'b0, delay_step};
  assign threshold_move = {1'b0, thr} + ({9{going_down}} ^ {1'b0, threshold_step}) + 9'(going_down);
  assign step_down      = going_down && !threshold_move[8];
  assign turn_up        = going_down && threshold_move[8] && !threshold_step[7];
  assign step_up        = !going_down && !threshold_move[8];

  // Searches everywhere but at the threshold points; mph is the phase select while scanning
  assign point_search = control != C_THRESHOLD_POINT;
  assign point_fresh  = control == C_EDGE_POINT ? mdly == 0 : first_column;

  assign active_mask = (control == C_IDLE) ? phase_mask : scan_mask;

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
      if (active_mask[k] && k > int'(mph)) begin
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
  assign clean         = point_clean;
  assign offset_change = {1'b0, best_offset} - {1'b0, last_clean_offset};
  assign word_jump     = $signed(offset_change) >= 7'sd8 || $signed(offset_change) <= -7'sd8;
  assign data_crossing = offset_change == 7'd1 || offset_change == 7'd5 || offset_change == 7'h7d ||
                         (word_jump && offset_change[3:0] == 4'd1);
  assign step_back     = offset_change == 7'h7f || offset_change == 7'd3 || offset_change == 7'h7b ||
                         (word_jump && offset_change[3:0] == 4'hf);

  // Distance of the word jump from the middle of the two crossings, in sums of codes
  always_comb begin
    logic signed [9:0] apart;
    apart         = $signed({1'b0, jump_at, 1'b0}) - $signed(10'(first_crossing) + 10'(second_crossing));
    edge_distance = 9'(apart < 0 ? -apart : apart);
  end

  assign fall_usable = crossings >= 3'd2;
  always_comb
    if (!rise_usable)
      pick_rise = 1'b0;
    else if (!fall_usable || !rise_jumped)
      pick_rise = 1'b1;
    else if (!jumped)
      pick_rise = 1'b0;
    else
      pick_rise = rise_distance >= edge_distance;

  // The edge is picked at the end of the first pass and then held in medge, while the crossings
  // of both edges stay until the next phase select's first pass.
  assign chosen_rise   = (control == C_EDGE_END) ? pick_rise : !medge;
  assign chosen_first  = chosen_rise ? rise_first : first_crossing;
  assign chosen_second = chosen_rise ? rise_second : second_crossing;
  assign window_high   = 7'(chosen_second >> 1);
  assign window_cpu    = 7'((chosen_second - chosen_first + 8'd1) >> 1);

  // STATE AND CODES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      control      <= C_IDLE;
      mph          <= '0;
      mdly         <= '0;
      medge        <= 1'b0;
      thr          <= ZERO_THR;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      point_start  <= 1'b0;
      close_run    <= 1'b0;
    end else if (abort) begin
      control      <= C_IDLE;
      mph          <= '0;
      mdly         <= '0;
      medge        <= 1'b0;
      thr          <= ZERO_THR;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      point_start  <= 1'b0;
      close_run    <= 1'b0;
    end else begin
      point_start <= 1'b0;
      close_run   <= 1'b0;
      case (control)
        C_IDLE:
          if (start) begin
            busy  <= 1'b1;
            done  <= 1'b0;
            fail  <= 1'b0;
            medge <= 1'b0;
            mdly  <= '0;
            thr   <= ZERO_THR;
            if (phase_mask == 0) begin
              fail    <= 1'b1;
              control <= C_FINISH;
            end else begin
              mph         <= first_phase;
              point_start <= 1'b1;
              control     <= C_EDGE_POINT;
            end
          end

        // FIRST PASS: every delay code at zero threshold, rising then falling capture
        C_EDGE_POINT:
          if (point_done) begin
            if (mdly == 7'd127) begin
              control <= C_EDGE_END;
            end else begin
              mdly        <= mdly + 1'b1;
              point_start <= 1'b1;
            end
          end

        // A phase select with no two crossings on either edge is left out and fails the scan
        C_EDGE_END:
          if (!medge) begin
            medge       <= 1'b1;
            mdly        <= '0;
            point_start <= 1'b1;
            control     <= C_EDGE_POINT;
          end else if (rise_usable || fall_usable) begin
            medge       <= !pick_rise;
            mdly        <= 7'((chosen_first + 8'd1) >> 1);
            thr         <= ZERO_THR;
            point_start <= 1'b1;
            control     <= C_COLUMN_SEARCH;
          end else begin
            fail    <= 1'b1;
            control <= C_PHASE_END;
          end

        // SECOND PASS: per column, the offset at zero threshold, then thresholds outward from zero
        C_COLUMN_SEARCH:
          if (point_done) begin
            thr         <= ZERO_THR;
            point_start <= 1'b1;
            control     <= C_THRESHOLD_POINT;
          end

        C_THRESHOLD_POINT:
          if (point_done) begin
            if (step_down || step_up) begin
              thr         <= threshold_move[7:0];
              point_start <= 1'b1;
            end else if (turn_up) begin
              thr         <= {1'b1, threshold_step[6:0]};
              point_start <= 1'b1;
            end else begin
              control <= C_COLUMN_END;
            end
          end

        // A closed run is weighed against the best over several cycles, and these states wait
        // for it, so the run's phase select, edge and window stay put until it is taken.
        C_COLUMN_END:
          if (!result_busy) begin
            close_run <= !column_open && in_run;
            thr       <= ZERO_THR;
            if (next_code <= {1'b0, window_high}) begin
              mdly        <= next_code[6:0];
              point_start <= 1'b1;
              control     <= C_COLUMN_SEARCH;
            end else begin
              control <= C_PHASE_END;
            end
          end

        C_PHASE_END:
          if (!result_busy) begin
            if (in_run) begin
              close_run <= 1'b1;
            end else if (any_phase_after) begin
              mph         <= next_phase;
              medge       <= 1'b0;
              mdly        <= '0;
              thr         <= ZERO_THR;
              point_start <= 1'b1;
              control     <= C_EDGE_POINT;
            end else begin
              control <= C_RESULT;
            end
          end

        C_RESULT:
          if (!result_busy)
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

  // FIRST PASS BOOKKEEPING
  // Both codes stay put while a point runs, so the sum is ready at point_done.
  always_ff @(posedge clk)
    between <= {1'b0, last_clean_code} + {1'b0, mdly};

  always_ff @(posedge clk)
    if (control == C_IDLE && start) begin
      have_clean <= 1'b0;
      crossings  <= '0;
      jumped     <= 1'b0;
      scan_mask  <= phase_mask;
    end else if (control == C_EDGE_POINT && point_done && clean) begin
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
    end else if (control == C_EDGE_END) begin
      have_clean <= 1'b0;
      crossings  <= '0;
      jumped     <= 1'b0;
      if (!medge) begin
        rise_usable   <= crossings >= 3'd2;
        rise_first    <= first_crossing;
        rise_second   <= second_crossing;
        rise_jumped   <= jumped;
        rise_distance <= edge_distance;
      end else begin
        window_low[mph] <= 7'((chosen_first + 8'd1) >> 1);
      end
    end

  // SECOND PASS BOOKKEEPING
  always_ff @(posedge clk)
    case (control)
      C_IDLE:
        if (start)
          in_run <= 1'b0;

      C_EDGE_END:
        first_column <= 1'b1;

      C_COLUMN_SEARCH:
        if (point_done) begin
          going_down     <= 1'b1;
          first_column   <= 1'b0;
        end

      C_THRESHOLD_POINT:
        if (point_done) begin
          if (thr == ZERO_THR) begin
            column_open <= errors == 0;
            down_open   <= errors == 0;
            up_open     <= errors == 0;
            open_height <= '0;
          end else if (going_down) begin
            if (down_open && errors == 0)
              open_height <= open_height + threshold_step;
            else
              down_open <= 1'b0;
          end else begin
            if (up_open && errors == 0)
              open_height <= open_height + threshold_step;
            else
              up_open <= 1'b0;
          end
          if (turn_up)
            going_down <= 1'b0;
        end

      C_COLUMN_END:
        if (!result_busy) begin
          if (column_open) begin
            in_run  <= 1'b1;
            run_end <= mdly;
            if (!in_run) begin
              run_start  <= mdly;
              run_height <= open_height;
            end else if (open_height > run_height) begin
              run_height <= open_height;
            end
          end else begin
            in_run <= 1'b0;
          end
        end

      C_PHASE_END:
        if (!result_busy)
          in_run <= 1'b0;

      default: ;
    endcase

  // RESULT WEIGHING
  // A run is wider in UI when run_width * best_cpu > best_width * window_cpu. Both products are
  // taken together, one bit of the codes per UI a cycle from the top, as a signed difference,
  // and its sign is read in an eighth cycle (weigh_bit 7).
  logic               weighing;
  logic [2:0]         weigh_bit;
  logic signed [14:0] weigh_sum;
  logic signed [14:0] weigh_next;

  assign run_width   = run_end - run_start;
  assign result_busy = close_run || weighing;
  assign weigh_next  = (weigh_sum <<< 1)
                       + (best_cpu[weigh_bit] ? $signed({8'd0, run_width}) : 15'sd0)
                       - (window_cpu[weigh_bit] ? $signed({8'd0, best_width}) : 15'sd0);

  always_ff @(posedge clk)
    if (close_run) begin
      weigh_bit <= 3'd6;
      weigh_sum <= '0;
    end else if (weighing && weigh_bit != 3'd7) begin
      weigh_bit <= weigh_bit - 1'b1;
      weigh_sum <= weigh_next;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      weighing    <= 1'b0;
      found       <= 1'b0;
      best_width  <= '0;
      best_mph    <= '0;
      best_mdly   <= '0;
      best_edge   <= 1'b0;
      best_height <= '0;
      best_cpu    <= '0;
    end else if (abort || (control == C_IDLE && start)) begin
      weighing    <= 1'b0;
      found       <= 1'b0;
      best_width  <= '0;
      best_mph    <= '0;
      best_mdly   <= '0;
      best_edge   <= 1'b0;
      best_height <= '0;
      best_cpu    <= '0;
    end else begin
      if (close_run)
        weighing <= found;
      else if (weighing && weigh_bit == 3'd7)
        weighing <= 1'b0;
      if ((close_run && !found) || (weighing && weigh_bit == 3'd7 && weigh_sum > 0)) begin
        found       <= 1'b1;
        best_width  <= run_width;
        best_mph    <= mph;
        best_mdly   <= 7'((8'(run_start) + 8'(run_end)) >> 1);
        best_edge   <= medge;
        best_height <= run_height;
        best_cpu    <= window_cpu;
      end
    end

  assign point_valid  = control == C_THRESHOLD_POINT && point_done;
  assign point_thr    = thr;
  assign point_mph    = mph;
  assign point_mdly   = mdly;
  assign point_errors = errors;

  assign codes_per_ui = best_cpu;
  assign centre_mph   = best_mph;
  assign centre_mdly  = best_mdly;
  assign eye_width    = best_width;
  assign eye_height   = best_height;

endmodule
