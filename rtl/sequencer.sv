// Start-up, calibration and relock sequencer
//
// After run is set, the bias comes on with preset held, and the band then
// comes from the table or from the search. A trial band that cannot lock is
// dropped early and the neighbour on the side where vctrl ended is tried. If
// that fails too, a searched band's other neighbour is tried before cal_fail,
// and a table band falls back to the search. In lock, a tracking step moves
// the band and every table entry together and clears the detector, and a
// second request before the relock, a request beyond band 0 or 31, or a move
// of two is a loss of lock. Every state that waits on the loop has a bound and
// sets timeout when it ends there: the search raises cal_fail, a trial goes on
// as one dropped early, and a relock after a step is a loss of lock. A
// tracking step waits for go from the output stage, as the register block
// holds a channel change, a search asked for and a change of mode.
module sequencer #(
    parameter int SETTLE_CYCLES = 11,
    parameter int PRESET_CYCLES = 5,
    parameter int SEARCH_BOUND  = 448,
    parameter int TRIAL_BOUND   = 511
) (
    input  logic       clk,
    input  logic       rst_n,

    // registers
    input  logic       run,
    input  logic       manual,
    input  logic       research,
    input  logic       n_change,
    input  logic [4:0] band_manual,
    input  logic [5:0] icp_manual,

    // output stage
    input  logic       go,
    output logic       settled,
    output logic       search_ahead,

    // window comparators, registered
    input  logic       vlow,
    input  logic       vhigh,

    // band search
    output logic       search_start,
    output logic       search_abort,
    input  logic [4:0] search_band_next,
    input  logic       search_done,
    input  logic [4:0] search_result,

    // lock detector
    output logic       detect_clear,
    input  logic       lock_ok,
    input  logic       moved,
    input  logic       drifted,
    input  logic       behind,
    input  logic       outside_long,
    input  logic       outside_many,
    input  logic       outside_high,

    // band table and pump table
    input  logic       table_valid,
    input  logic [4:0] table_band,
    output logic       table_write,
    output logic       table_invalidate,
    output logic       table_step,
    output logic       table_step_up,
    output logic [4:0] code_band,
    input  logic [5:0] code_icp,

    // loop and status
    output logic       bias_en,
    output logic       preset,
    output logic [4:0] band,
    output logic [5:0] icp,
    output logic       locked,
    output logic       cal_fail,
    output logic       searching,
    output logic       tracked_set,
    output logic       lost_set,
    output logic       timeout_set,
    output logic       band_end_set
);
    typedef enum logic [2:0] {IDLE, SETTLE, SEARCH, PRESET, TRIAL, LOCKED, RELOCK, FAIL} state_t;
    typedef enum logic [1:0] {TO_TRIAL, TO_SEARCH, TO_FAIL} after_t;

    localparam int LONGEST    = SEARCH_BOUND > TRIAL_BOUND ? SEARCH_BOUND : TRIAL_BOUND;
    localparam int TIMER_BITS = $clog2(LONGEST);

    state_t                state, state_d;
    after_t                after, after_d;
    logic [TIMER_BITS-1:0] timer;
    logic                  enter;
    logic [4:0]            band_d, band_chosen, shifted;
    logic                  follow_search, follow_manual;
    logic [5:0]            code_d;
    logic                  preset_d;
    logic                  from_table, from_table_d, retry, retry_d, retry_up, retry_up_d, other, other_d;
    logic                  step_on, step_on_d;
    logic                  step_wait, step_wait_d;
    logic                  force_search, force_search_d;
    logic                  manual_mode, manual_mode_d;
    logic                  restart, dropped, side_up, up, at_end;

    assign restart = (state == SEARCH || state == PRESET || state == TRIAL || state == LOCKED
                      || state == RELOCK || state == FAIL) && (n_change || research || manual != manual_mode);

    // A trial is dropped early on a drift of two counts or on vctrl outside
    // the window for the detector's count of cycles. A manual trial waits for
    // its bound.
    assign dropped = !manual_mode && (drifted || outside_many);

    // One band up or down: the tracking step in lock, the neighbour on the
    // side where vctrl ended after a dropped trial, and the way back to the
    // first band after a dropped retry on either side. The other neighbour is
    // reached in two steps, back to the first band as the first retry drops
    // and on past it in the first cycle of the preset.
    assign side_up       = vhigh || (!vlow && behind);
    assign up            = state == LOCKED ? outside_high : retry ? other ^ !retry_up : side_up;
    assign shifted       = up ? band + 5'd1 : band - 5'd1;
    assign at_end        = up ? band == 5'd31 : band == 5'd0;
    assign table_step_up = outside_high;

    always_comb begin
        state_d          = state;
        after_d          = after;
        enter            = 1'b0;
        band_chosen      = band;
        follow_search    = 1'b0;
        from_table_d     = from_table;
        retry_d          = retry;
        retry_up_d       = retry_up;
        other_d          = other;
        step_on_d        = 1'b0;
        step_wait_d      = 1'b0;
        force_search_d   = force_search || research;
        manual_mode_d    = manual_mode;
        search_start     = 1'b0;
        detect_clear     = 1'b0;
        table_write      = 1'b0;
        table_invalidate = 1'b0;
        table_step       = 1'b0;
        tracked_set      = 1'b0;
        lost_set         = 1'b0;
        timeout_set      = 1'b0;
        band_end_set     = 1'b0;

        if (!run) begin
            state_d = IDLE;
        end else if (restart || (state == SETTLE && timer == TIMER_BITS'(SETTLE_CYCLES - 1))) begin
            // choose the band source
            enter         = 1'b1;
            manual_mode_d = manual;
            from_table_d  = 1'b0;
            retry_d       = 1'b0;
            other_d       = 1'b0;
            if (manual) begin
                state_d = PRESET;
                after_d = TO_TRIAL;
            end else if (table_valid && !force_search_d) begin
                state_d      = PRESET;
                after_d      = TO_TRIAL;
                from_table_d = 1'b1;
                band_chosen  = table_band;
            end else if (state == SETTLE) begin
                state_d = SEARCH;
            end else begin
                state_d = PRESET;
                after_d = TO_SEARCH;
            end
        end else begin
            case (state)
                IDLE: begin
                    state_d = SETTLE;
                    enter   = 1'b1;
                end

                SEARCH:
                    if (search_done) begin
                        state_d     = TRIAL;
                        enter       = 1'b1;
                        band_chosen = search_result;
                    end else if (timer == TIMER_BITS'(SEARCH_BOUND - 1)) begin
                        state_d     = FAIL;
                        enter       = 1'b1;
                        timeout_set = 1'b1;
                    end else begin
                        follow_search = 1'b1;
                    end

                PRESET:
                    if (step_on) begin
                        // The start transient can hold vctrl outside the window on the wrong side for a band
                        // that does not tune, so the side chosen first is not always right.
                        if (at_end) begin
                            after_d = TO_FAIL;
                        end else begin
                            band_chosen = shifted;
                            other_d     = 1'b1;
                        end
                    end else if (timer == TIMER_BITS'(PRESET_CYCLES - 1)) begin
                        enter = 1'b1;
                        case (after)
                            TO_TRIAL:  state_d = TRIAL;
                            TO_SEARCH: state_d = SEARCH;
                            default:   state_d = FAIL;
                        endcase
                    end

                TRIAL:
                    if (lock_ok) begin
                        state_d     = LOCKED;
                        enter       = 1'b1;
                        table_write = !manual_mode;
                    end else if (manual_mode && timer == TIMER_BITS'(TRIAL_BOUND - 1)) begin
                        state_d     = FAIL;
                        enter       = 1'b1;
                        timeout_set = 1'b1;
                    end else if (dropped || timer == TIMER_BITS'(TRIAL_BOUND - 1)) begin
                        // A trial that reaches its bound goes the way of one dropped early.
                        enter            = 1'b1;
                        state_d          = PRESET;
                        table_invalidate = from_table;
                        timeout_set      = !dropped;
                        if (!retry && !at_end) begin
                            after_d     = TO_TRIAL;
                            retry_d     = 1'b1;
                            retry_up_d  = side_up;
                            other_d     = 1'b0;
                            band_chosen = shifted;
                        end else if (from_table) begin
                            after_d = TO_SEARCH;
                        end else if (retry && !other) begin
                            after_d     = TO_TRIAL;
                            step_on_d   = 1'b1;
                            band_chosen = shifted;
                        end else if (retry) begin
                            after_d     = TO_FAIL;
                            band_chosen = shifted;
                        end else begin
                            state_d = FAIL;
                        end
                    end

                LOCKED:
                    if (moved) begin
                        lost_set = 1'b1;
                        enter    = 1'b1;
                        state_d  = PRESET;
                        if (manual_mode)
                            after_d = TO_TRIAL;
                        else
                            after_d = TO_SEARCH;
                    end else if (!manual_mode && (outside_long || step_wait)) begin
                        if (at_end) begin
                            enter        = 1'b1;
                            lost_set     = 1'b1;
                            band_end_set = 1'b1;
                            state_d      = PRESET;
                            after_d      = TO_SEARCH;
                        end else if (!go) begin
                            step_wait_d = 1'b1;
                        end else begin
                            // The entries move in this cycle, with the band.
                            enter       = 1'b1;
                            band_chosen = shifted;
                            table_step  = 1'b1;
                            tracked_set = 1'b1;
                            state_d     = RELOCK;
                        end
                    end

                RELOCK:
                    if (lock_ok) begin
                        state_d     = LOCKED;
                        enter       = 1'b1;
                        table_write = 1'b1;
                    end else if (moved || outside_long || timer == TIMER_BITS'(TRIAL_BOUND - 1)) begin
                        // a move of two, a second step asked for before lock is declared again, or no lock
                        // within the bound
                        lost_set    = 1'b1;
                        timeout_set = !moved && !outside_long;
                        enter       = 1'b1;
                        state_d     = PRESET;
                        after_d     = TO_SEARCH;
                    end

                default: ;
            endcase
        end

        // The search drives the band from its first cycle.
        if (enter && state_d == SEARCH) begin
            search_start   = 1'b1;
            follow_search  = 1'b1;
            force_search_d = 1'b0;
            from_table_d   = 1'b0;
            retry_d        = 1'b0;
            other_d        = 1'b0;
        end
        if (enter && (state_d == TRIAL || state_d == RELOCK))
            detect_clear = 1'b1;
    end

    // The search's band and the manual registers are merged here, outside the
    // block above, so that no process reads back what it drives.
    assign follow_manual = manual_mode_d && state_d != IDLE && state_d != SETTLE && state_d != SEARCH;
    assign band_d        = follow_manual ? band_manual : follow_search ? search_band_next : band_chosen;

    assign search_abort = state == SEARCH && state_d != SEARCH && !search_done;

    // For the output stage: lock in force after this edge, and a search ahead. Every search starts from the
    // preset, so the output has been stopped for PRESET_CYCLES when the band first moves.
    assign settled      = state_d == LOCKED && !step_wait_d;
    assign search_ahead = state_d == SEARCH || (state_d == PRESET && after_d == TO_SEARCH);

    // In automatic mode the pump code is always the pump table's for the band and N.
    assign code_band = band_d;
    assign code_d    = follow_manual ? icp_manual : code_icp;

    // The pump stays off while the preset is closed, because its current
    // would pull vctrl away from vmid against the preset switch. The active
    // code goes out when the preset opens.
    assign preset_d = state_d == IDLE || state_d == SETTLE || state_d == SEARCH || state_d == PRESET;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            band         <= 5'd0;
            force_search <= 1'b0;
            manual_mode  <= 1'b0;
            bias_en      <= 1'b0;
            preset       <= 1'b1;
            icp          <= 6'd0;
            locked       <= 1'b0;
            cal_fail     <= 1'b0;
            searching    <= 1'b0;
        end else begin
            state        <= state_d;
            band         <= band_d;
            force_search <= force_search_d;
            manual_mode  <= manual_mode_d;
            bias_en      <= state_d != IDLE;
            preset       <= preset_d;
            icp          <= preset_d ? 6'd0 : code_d;
            locked       <= state_d == LOCKED;
            cal_fail     <= state_d == FAIL;
            searching    <= state_d == SEARCH;
        end
    end

    // Written on entry to the states that read them, so no reset
    always_ff @(posedge clk) begin
        after      <= after_d;
        from_table <= from_table_d;
        retry      <= retry_d;
        retry_up   <= retry_up_d;
        other      <= other_d;
        step_on    <= step_on_d;
        step_wait  <= step_wait_d;
        if (enter || state_d != state)
            timer <= '0;
        else if (timer != TIMER_BITS'(LONGEST - 1))
            timer <= timer + 1'b1;
    end
endmodule
