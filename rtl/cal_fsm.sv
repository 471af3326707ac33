// Amplitude calibration FSM

`timescale 1ns / 1ps

module cal_fsm #(
    parameter int START_CODE = 31,
    parameter int START_STEP = 16,
    // Codes added to the lowest code that holds VTHL, 1 to 31, to cover
    // the rise of the start-up threshold from 1.5 to 2.2 MHz
    parameter int GUARD      = 2,
    parameter int T_START    = 40,
    parameter int T_SETTLE   = 60,
    parameter int T_RECOVER  = 30,
    // Wait at the guarded code before its VTHH check. The step up only adds
    // gain and the detector follows a rising peak at once, so it is shorter
    // than T_SETTLE and keeps the longest search under 0.5 ms.
    parameter int T_GUARD    = 30,
    // Give up on start-up after this many cycles of VTHL checks. Start-up to
    // 50 mV is specified within 50 us, so 200 us leaves a wide margin and the
    // longest search still ends well inside 2 ms.
    parameter int T_TIMEOUT  = 200,
    // Readings above VTHH in a row before tracking steps the code down, so a
    // single noisy decision never moves the code.
    parameter int HIGH_COUNT = 4
) (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       sel,
    output logic       sample,
    output logic       latch,
    output logic       done,
    output logic       fail,
    output logic       clear
);

    // Clear the detector for the first T_CLEAR cycles of every trial and
    // tracking step down, so a code that stops the oscillation reads from
    // the mean of OUT instead of bleeding down from the old peak at about
    // 2 mV/us. The clear shares the hold charge with the mean filter, which
    // then reads low for a while after release, so a low reading counts
    // only T_QUIET cycles after the clear. The checks run all the time, so
    // the comparator's sampling capacitors follow VPK and the mean node.
    localparam int T_CLEAR = 15;
    localparam int T_QUIET = 20;
    localparam int T_FIRST = (T_SETTLE > T_CLEAR + T_QUIET) ? T_SETTLE - 1 - T_CLEAR - T_QUIET : 0;
    localparam int T_BACK = T_RECOVER + T_TIMEOUT;

    localparam int T_LONG = (T_BACK > T_SETTLE) ? T_BACK : T_SETTLE;
    localparam int T_WAIT = (T_RECOVER > T_GUARD) ? T_RECOVER : T_GUARD;
    localparam int T_SHORT = (T_START > T_WAIT) ? T_START : T_WAIT;
    localparam int T_MAX = (T_LONG > T_SHORT) ? T_LONG : T_SHORT;
    localparam int TW = $clog2(T_MAX + 1);
    localparam int HW = $clog2(HIGH_COUNT + 1);

    typedef enum logic [3:0] {
        START,       // wait for the oscillation to build at the starting code
        RISE,        // VTHL checks until the amplitude is above VTHL
        TRY,         // pick the next trial code
        SETTLE,      // VTHL checks while the trial settles, clear first
        LAND,        // wait at the lowest code that held plus the guard
        JUDGE,       // VTHH check of the guarded code
        RECOVER,     // checks after a failed trial or step down
        TRACK_LOW,   // tracking, VTHL check
        TRACK_HIGH,  // tracking, VTHH check
        HOLD_UP,     // wait after a step up
        HOLD_DOWN    // VTHL checks after a step down, clear first
    } state_t;

    typedef enum logic [2:0] {
        IDLE,
        SETUP,
        SAMPLE,
        GAP,
        LATCH
    } phase_t;

    generate
        if (GUARD < 1 || GUARD > 31)
            $error("cal_fsm: GUARD must lie between 1 and 31");
    endgenerate

    // Synchronise the release of reset
    // EN is asynchronous to CLK. It clears the FSM at once, and the FSM
    // leaves reset on the second clock edge after EN rises.
    logic [1:0] en_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge en)
        if (!en)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], 1'b1};

    assign run_n = en_sync[1];

    state_t        state, state_d;
    phase_t        phase, phase_d;
    logic [TW-1:0] timer, timer_d;
    logic [4:0]    code_d, best, best_d, step, step_d;
    logic [5:0]    guard_sum;
    logic [4:0]    landing;
    logic [4:0]    floor_code, floor_code_d;
    logic          floor_valid, floor_valid_d;
    logic          floor_stale, floor_stale_d;
    logic          floor_proven, floor_proven_d;
    logic          retrying, retrying_d;
    logic          stepped_down, stepped_down_d;
    logic [HW-1:0] high_count, high_count_d;
    logic [HW-1:0] window_count, window_count_d;
    logic          sel_d, done_d, fail_d;
    logic          request, request_sel;
    logic          ready, lower_ok, window_held, moved, retry;

    // Comparator decision is valid at the edge where latch falls
    assign ready = (phase == LATCH);

    // Add the guard to the best code, clipped at 31
    assign guard_sum = {1'b0, best} + 6'(GUARD);
    assign landing = guard_sum[5] ? 5'd31 : guard_sum[4:0];

    // Allow a step down onto the floor only once it is stale
    // A code that held the window and then reads above VTHH shows that the
    // conditions have moved, unless it was reached by a step up: it may then
    // still be growing, and after a failed retry only a code reached from
    // above counts. A retried floor code that still reads above VTHH after
    // T_TIMEOUT is live, so the code below it may be tried in turn.
    assign window_held = (window_count == HW'(HIGH_COUNT));
    assign moved = window_held && (!floor_proven || stepped_down);
    assign retry = floor_valid && code == floor_code + 5'd1
                   && (floor_stale || moved || (retrying && timer == '0));
    assign lower_ok = (code != 5'd0)
                      && (!floor_valid || code > floor_code + 5'd1 || retry);

    always_comb begin
        state_d        = state;
        timer_d        = (timer != '0) ? timer - 1'b1 : timer;
        code_d         = code;
        best_d         = best;
        step_d         = step;
        floor_code_d   = floor_code;
        floor_valid_d  = floor_valid;
        floor_stale_d  = floor_stale;
        floor_proven_d = floor_proven;
        retrying_d     = retrying;
        stepped_down_d = stepped_down;
        high_count_d   = high_count;
        window_count_d = window_count;
        sel_d          = sel;
        done_d         = done;
        fail_d         = fail;
        request        = 1'b0;
        request_sel    = 1'b0;

        // Advance a running comparison
        case (phase)
            SETUP:   phase_d = SAMPLE;
            SAMPLE:  phase_d = GAP;
            GAP:     phase_d = LATCH;
            default: phase_d = IDLE;
        endcase

        case (state)
            START:
                if (timer == '0) begin
                    state_d = RISE;
                    timer_d = TW'(T_TIMEOUT - 1);
                    request = 1'b1;
                end

            RISE:
                if (ready) begin
                    if (cmp) begin
                        state_d = TRY;
                        best_d  = code;
                        step_d  = 5'(START_STEP);
                    end else if (timer == '0) begin
                        state_d = TRACK_LOW;
                        done_d  = 1'b1;
                        fail_d  = 1'b1;
                        request = 1'b1;
                    end else begin
                        request = 1'b1;
                    end
                end

            TRY:
                if (step == 5'd0) begin
                    state_d = LAND;
                    code_d  = landing;
                    timer_d = TW'(T_GUARD - 1);
                end else if (step > best) begin
                    step_d = step >> 1;
                end else begin
                    state_d = SETTLE;
                    code_d  = best - step;
                    timer_d = TW'(T_SETTLE - 1);
                    request = 1'b1;
                end

            // A trial that reads above VTHL to its end becomes the best code,
            // whatever its VTHH reading
            SETTLE:
                if (ready) begin
                    if (!cmp && timer <= TW'(T_FIRST)) begin
                        state_d        = RECOVER;
                        code_d         = best;
                        floor_code_d   = code;
                        floor_valid_d  = 1'b1;
                        floor_stale_d  = 1'b0;
                        floor_proven_d = 1'b0;
                        timer_d        = TW'(T_BACK - 1);
                        request        = 1'b1;
                    end else if (timer == '0) begin
                        state_d = TRY;
                        best_d  = code;
                        step_d  = step >> 1;
                    end else begin
                        request = 1'b1;
                    end
                end

            LAND:
                if (timer == '0) begin
                    state_d     = JUDGE;
                    request     = 1'b1;
                    request_sel = 1'b1;
                end

            JUDGE:
                if (ready) begin
                    state_d = TRACK_LOW;
                    done_d  = 1'b1;
                    fail_d  = cmp;
                    request = 1'b1;
                end

            // Wait for the restored code to read above VTHL again, or above
            // VTHH after a tracking step down
            // A trial or a tracking step down that failed can have stopped
            // the oscillation while the detector was cleared and quiet, and
            // the next trial or tracking step would then start from nothing.
            // The search waits for VTHL only, because its best code may read
            // inside the window. A reading counts after T_RECOVER, and the
            // wait ends T_TIMEOUT later in any case. A search code that does
            // not come back shows that no lower code will oscillate either,
            // so the search ends there with FAIL.
            RECOVER:
                if (ready) begin
                    if ((cmp && timer < TW'(T_TIMEOUT)) || timer == '0) begin
                        if (done) begin
                            state_d = TRACK_LOW;
                            request = 1'b1;
                        end else if (cmp) begin
                            state_d = TRY;
                            step_d  = step >> 1;
                        end else begin
                            state_d = TRACK_LOW;
                            done_d  = 1'b1;
                            fail_d  = 1'b1;
                            request = 1'b1;
                        end
                    end else begin
                        request     = 1'b1;
                        request_sel = done;
                    end
                end

            // A code a fraction below threshold decays so slowly that it can
            // pass a trial or a step down and only fail much later, which
            // would cycle for ever between it and the code above. A step up
            // that undoes a tracking step down therefore makes the code
            // below a floor, which is retried only once it is stale. A step
            // up from a code the search chose sets no floor, so the code can
            // come back down after a dip in VC.
            //
            // FAIL follows the tracking: it clears on a reading inside the
            // window and rises when the code cannot move the way the reading
            // asks (below VTHL at code 31, above VTHH at a floor that is not
            // stale or at code 0). It is held back while a retried code
            // waits out T_TIMEOUT, because the code below may still be live.
            TRACK_LOW:
                if (ready) begin
                    if (cmp) begin
                        state_d     = TRACK_HIGH;
                        request     = 1'b1;
                        request_sel = 1'b1;
                    end else if (code != 5'd31) begin
                        state_d        = HOLD_UP;
                        code_d         = code + 5'd1;
                        stepped_down_d = 1'b0;
                        retrying_d     = 1'b0;
                        high_count_d   = '0;
                        timer_d        = TW'(T_SETTLE - 1);
                        if (stepped_down) begin
                            state_d        = RECOVER;
                            timer_d        = TW'(T_BACK - 1);
                            request        = 1'b1;
                            request_sel    = 1'b1;
                            floor_code_d   = code;
                            floor_valid_d  = 1'b1;
                            floor_stale_d  = 1'b0;
                            floor_proven_d = retrying;
                        end
                    end else begin
                        fail_d  = 1'b1;
                        request = 1'b1;
                    end
                end

            TRACK_HIGH:
                if (ready) begin
                    request = 1'b1;
                    if (!cmp) begin
                        state_d      = TRACK_LOW;
                        high_count_d = '0;
                        fail_d       = 1'b0;
                        if (!window_held)
                            window_count_d = window_count + 1'b1;
                    end else if (high_count == HW'(HIGH_COUNT - 1) && lower_ok) begin
                        state_d        = HOLD_DOWN;
                        code_d         = code - 5'd1;
                        stepped_down_d = 1'b1;
                        high_count_d   = '0;
                        timer_d        = TW'(T_SETTLE - 1);
                        retrying_d     = retry;
                        if (moved)
                            floor_stale_d = 1'b1;

                        // Presume the code under a retried floor dead
                        // A code a fraction below threshold reads above
                        // VTHH for hundreds of microseconds while it decays,
                        // so stepping on below it would visit it again.
                        if (retry) begin
                            floor_code_d  = floor_code - 5'd1;
                            floor_valid_d = (floor_code != 5'd0);
                            floor_stale_d = 1'b0;
                        end
                    end else begin
                        state_d = TRACK_LOW;
                        if (!window_held)
                            window_count_d = '0;
                        if (high_count != HW'(HIGH_COUNT - 1))
                            high_count_d = high_count + 1'b1;
                        else if (!retrying || timer == '0)
                            fail_d = 1'b1;
                    end
                end

            HOLD_UP:
                if (timer == '0) begin
                    state_d = TRACK_LOW;
                    request = 1'b1;
                end

            HOLD_DOWN:
                if (ready) begin
                    if (!cmp && timer <= TW'(T_FIRST)) begin
                        state_d        = RECOVER;
                        code_d         = code + 5'd1;
                        floor_code_d   = code;
                        floor_valid_d  = 1'b1;
                        floor_stale_d  = 1'b0;
                        floor_proven_d = retrying;
                        stepped_down_d = 1'b0;
                        retrying_d     = 1'b0;
                        timer_d        = TW'(T_BACK - 1);
                        request        = 1'b1;
                        request_sel    = 1'b1;
                    end else begin
                        request = 1'b1;
                        if (timer == '0) begin
                            state_d = TRACK_LOW;
                            if (retrying)
                                timer_d = TW'(T_TIMEOUT - 1);
                        end
                    end
                end

            default:
                state_d = START;
        endcase

        // Restart the window count on every code change
        if (code_d != code)
            window_count_d = '0;

        // Start a comparison, with one period of setup when sel changes
        if (request) begin
            if (sel == request_sel) begin
                phase_d = SAMPLE;
            end else begin
                phase_d = SETUP;
                sel_d   = request_sel;
            end
        end
    end

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            state        <= START;
            phase        <= IDLE;
            timer        <= TW'(T_START - 1);
            code         <= 5'(START_CODE);
            best         <= 5'(START_CODE);
            step         <= 5'(START_STEP);
            floor_code   <= 5'd0;
            floor_valid  <= 1'b0;
            floor_stale  <= 1'b0;
            floor_proven <= 1'b0;
            retrying     <= 1'b0;
            stepped_down <= 1'b0;
            high_count   <= '0;
            window_count <= '0;
            sel          <= 1'b0;
            sample       <= 1'b0;
            latch        <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            clear        <= 1'b1;
        end else begin
            state        <= state_d;
            phase        <= phase_d;
            timer        <= timer_d;
            code         <= code_d;
            best         <= best_d;
            step         <= step_d;
            floor_code   <= floor_code_d;
            floor_valid  <= floor_valid_d;
            floor_stale  <= floor_stale_d;
            floor_proven <= floor_proven_d;
            retrying     <= retrying_d;
            stepped_down <= stepped_down_d;
            high_count   <= high_count_d;
            window_count <= window_count_d;
            sel          <= sel_d;
            sample       <= (phase_d == SAMPLE);
            latch        <= (phase_d == LATCH);
            done         <= done_d;
            fail         <= fail_d;
            clear        <= (state_d == START)
                            || ((state_d == SETTLE || state_d == HOLD_DOWN)
                                && timer_d > TW'(T_SETTLE - 1 - T_CLEAR));
        end

endmodule
