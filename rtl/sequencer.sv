// Start-up, calibration and relock sequencer
//
// After run is set, bias and pump come on with preset held for SETTLE_CYCLES,
// and the band then comes from the table when its entry is valid, or else
// from the band search. A searched band that fails its trial is retried once
// on the neighbour on the side where vctrl ended, and then cal_fail is raised
// with the loop left on the searched band. A failed table relock falls back
// to the search, and a watchdog bounds every step that is not a resting state.
module sequencer #(
    parameter int SETTLE_CYCLES   = 11,
    parameter int PRESET_CYCLES   = 5,
    parameter int LOCK_TIMEOUT    = 512,
    parameter int WATCHDOG_CYCLES = 1024
) (
    input  logic       clk,
    input  logic       rst_n,

    // registers
    input  logic       run,
    input  logic       manual,
    input  logic       research,
    input  logic [5:0] n,
    input  logic       n_change,
    input  logic [4:0] band_manual,
    input  logic [5:0] icp_manual,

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

    // band tracking
    output logic       track_clear,
    output logic       track_request,
    input  logic       track_step,
    input  logic       track_up,
    input  logic       track_too_soon,

    // band table and pump table
    input  logic       table_valid,
    input  logic [4:0] table_band,
    input  logic [5:0] table_icp,
    output logic       table_write,
    output logic [4:0] code_band,
    input  logic [5:0] code_icp,

    // loop and status
    output logic       bias_en,
    output logic       preset,
    output logic [4:0] band,
    output logic [5:0] icp,
    output logic [5:0] code,
    output logic       locked,
    output logic       cal_fail,
    output logic       searching,
    output logic       tracked_set,
    output logic       lost_set,
    output logic       watchdog_set
);
    typedef enum logic [2:0] {IDLE, SETTLE, SEARCH, PRESET, TRIAL, LOCKED, FAIL} state_t;
    typedef enum logic [1:0] {FROM_SEARCH, FROM_RETRY, FROM_TABLE, FROM_MANUAL} kind_t;
    typedef enum logic [1:0] {TO_TRIAL, TO_SEARCH, TO_FAIL} after_t;

    localparam int TIMER_BITS = $clog2(WATCHDOG_CYCLES + 1);

    state_t                state, state_d;
    kind_t                 kind, kind_d;
    after_t                after, after_d;
    logic [TIMER_BITS-1:0] timer;
    logic                  enter;
    logic [4:0]            band_d, band_chosen, best_band, best_band_d;
    logic                  follow_search, follow_manual;
    logic [5:0]            code_d;
    logic                  preset_d;
    logic                  from_table, from_table_d;
    logic                  force_search, force_search_d;
    logic                  manual_mode, manual_mode_d;
    logic                  undisturbed, restart, watchdog_fire, failed, side_up, load_table;
    logic [4:0]            neighbour;
    logic                  neighbour_ok;

    assign restart       = (state == SEARCH || state == PRESET || state == TRIAL || state == LOCKED
                            || state == FAIL) && (n_change || research || manual != manual_mode);
    assign watchdog_fire = (state == SETTLE || state == SEARCH || state == PRESET || state == TRIAL)
                           && timer == TIMER_BITS'(WATCHDOG_CYCLES - 1);
    assign undisturbed   = run && !restart && !watchdog_fire;

    // A trial fails on a drift of two counts, on vctrl outside the window for
    // the detector's count of its cycles (a table trial tracks instead), or on
    // its timeout. A manual trial fails on its timeout alone.
    assign failed = !lock_ok && (timer == TIMER_BITS'(LOCK_TIMEOUT - 1)
                                 || (kind != FROM_MANUAL
                                     && (drifted || (outside_many && kind != FROM_TABLE))));

    assign track_request = undisturbed && outside_long
                           && ((state == TRIAL && kind == FROM_TABLE && !lock_ok && !drifted
                                && timer != TIMER_BITS'(LOCK_TIMEOUT - 1))
                               || (state == LOCKED && kind != FROM_MANUAL && !moved));

    // neighbour on the side where vctrl ended
    assign side_up      = vhigh || (!vlow && behind);
    assign neighbour    = side_up ? best_band + 5'd1 : best_band - 5'd1;
    assign neighbour_ok = side_up ? best_band != 5'd31 : best_band != 5'd0;

    always_comb begin
        state_d        = state;
        kind_d         = kind;
        after_d        = after;
        enter          = 1'b0;
        band_chosen    = band;
        follow_search  = 1'b0;
        best_band_d    = best_band;
        from_table_d   = from_table;
        load_table     = 1'b0;
        force_search_d = force_search || research;
        manual_mode_d  = manual_mode;
        search_start   = 1'b0;
        detect_clear   = 1'b0;
        track_clear    = 1'b0;
        table_write    = 1'b0;
        tracked_set    = 1'b0;
        lost_set       = 1'b0;
        watchdog_set   = 1'b0;

        if (!run) begin
            state_d = IDLE;
        end else if (watchdog_fire) begin
            state_d      = FAIL;
            enter        = 1'b1;
            watchdog_set = 1'b1;
        end else if (restart || (state == SETTLE && timer == TIMER_BITS'(SETTLE_CYCLES - 1))) begin
            // choose the band source
            enter         = 1'b1;
            manual_mode_d = manual;
            if (manual) begin
                state_d = PRESET;
                after_d = TO_TRIAL;
                kind_d  = FROM_MANUAL;
            end else if (table_valid && !force_search_d) begin
                state_d      = PRESET;
                after_d      = TO_TRIAL;
                kind_d       = FROM_TABLE;
                band_chosen  = table_band;
                from_table_d = 1'b1;
                load_table   = 1'b1;
            end else if (state == SETTLE) begin
                state_d = SEARCH;
                kind_d  = FROM_SEARCH;
            end else begin
                state_d = PRESET;
                after_d = TO_SEARCH;
                kind_d  = FROM_SEARCH;
            end
        end else begin
            case (state)
                IDLE: begin
                    state_d = SETTLE;
                    enter   = 1'b1;
                end

                SEARCH:
                    if (search_done) begin
                        state_d      = TRIAL;
                        kind_d       = FROM_SEARCH;
                        enter        = 1'b1;
                        band_chosen  = search_result;
                        best_band_d  = search_result;
                        from_table_d = 1'b0;
                    end else begin
                        follow_search = 1'b1;
                    end

                PRESET:
                    if (timer == TIMER_BITS'(PRESET_CYCLES - 1)) begin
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
                        table_write = kind != FROM_MANUAL;
                    end else if (track_step) begin
                        band_chosen  = track_up ? band + 5'd1 : band - 5'd1;
                        from_table_d = 1'b0;
                        tracked_set  = 1'b1;
                        detect_clear = 1'b1;
                    end else if (failed || track_too_soon) begin
                        enter = 1'b1;
                        case (kind)
                            FROM_SEARCH:
                                if (neighbour_ok) begin
                                    state_d      = PRESET;
                                    after_d      = TO_TRIAL;
                                    kind_d       = FROM_RETRY;
                                    band_chosen  = neighbour;
                                    from_table_d = 1'b0;
                                end else begin
                                    state_d = FAIL;
                                end
                            FROM_RETRY: begin
                                state_d      = PRESET;
                                after_d      = TO_FAIL;
                                band_chosen  = best_band;
                                from_table_d = 1'b0;
                            end
                            FROM_TABLE: begin
                                state_d = PRESET;
                                after_d = TO_SEARCH;
                                kind_d  = FROM_SEARCH;
                            end
                            default: state_d = FAIL;
                        endcase
                    end

                LOCKED:
                    if (moved || track_too_soon) begin
                        lost_set = 1'b1;
                        enter    = 1'b1;
                        state_d  = PRESET;
                        if (kind != FROM_MANUAL) begin
                            after_d = TO_SEARCH;
                            kind_d  = FROM_SEARCH;
                        end else begin
                            after_d = TO_TRIAL;
                        end
                    end else if (track_step) begin
                        band_chosen  = track_up ? band + 5'd1 : band - 5'd1;
                        from_table_d = 1'b0;
                        tracked_set  = 1'b1;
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
        end
        if (enter && state_d == TRIAL) begin
            detect_clear = 1'b1;
            track_clear  = 1'b1;
        end
    end

    // The search's band and the manual registers are merged here, outside the
    // block above, so that no process reads back what it drives.
    assign follow_manual = state_d != IDLE && state_d != SETTLE && state_d != SEARCH
                           && kind_d == FROM_MANUAL;
    assign band_d = follow_manual ? band_manual : follow_search ? search_band_next : band_chosen;

    assign search_abort = state == SEARCH && state_d != SEARCH && !search_done;
    assign code_band    = band_d;

    always_comb begin
        if (follow_manual)
            code_d = icp_manual;
        else if (load_table)
            code_d = table_icp;
        else if (from_table_d)
            code_d = code;
        else
            code_d = code_icp;
    end

    // The pump stays off while the preset is closed, because its current
    // would pull vctrl away from vmid against the preset switch. The active
    // code goes out when the preset opens.
    assign preset_d = state_d == IDLE || state_d == SETTLE || state_d == SEARCH || state_d == PRESET;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            kind         <= FROM_SEARCH;
            after        <= TO_TRIAL;
            timer        <= '0;
            band         <= 5'd0;
            code         <= 6'd0;
            icp          <= 6'd0;
            best_band    <= 5'd0;
            from_table   <= 1'b0;
            force_search <= 1'b0;
            manual_mode  <= 1'b0;
            bias_en      <= 1'b0;
            preset       <= 1'b1;
            locked       <= 1'b0;
            cal_fail     <= 1'b0;
            searching    <= 1'b0;
        end else begin
            state        <= state_d;
            kind         <= kind_d;
            after        <= after_d;
            band         <= band_d;
            code         <= code_d;
            best_band    <= best_band_d;
            from_table   <= from_table_d;
            force_search <= force_search_d;
            manual_mode  <= manual_mode_d;

            if (enter || state_d != state)
                timer <= '0;
            else if (timer != TIMER_BITS'(WATCHDOG_CYCLES))
                timer <= timer + 1'b1;

            bias_en   <= state_d != IDLE;
            preset    <= preset_d;
            icp       <= preset_d ? 6'd0 : code_d;
            locked    <= state_d == LOCKED;
            cal_fail  <= state_d == FAIL;
            searching <= state_d == SEARCH;
        end
    end
endmodule
