// ----------------------------------------------------------------------------
// pll_ctrl.sv  bias start-up, band search, lock detection and registers
// ----------------------------------------------------------------------------

module pll_ctrl #(
    parameter int SETTLE_CYCLES = 480
) (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       rst_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       write,
    input  logic       read,
    output logic [7:0] rdata,
    output logic       pd,
    output logic       hold,
    output logic       pfd_en,
    output logic [2:0] band,
    output logic       locked,
    output logic       band_fail
);

    // ---- Constants -------------------------------------------------------------

    localparam int COUNT_WIDTH   = 10;
    localparam int BALANCE_WIDTH = 16;
    localparam int WINDOW        = 64;
    localparam int TRIAL_WAIT    = 16;
    localparam int TIMER_WIDTH   = $clog2(SETTLE_CYCLES > WINDOW ? SETTLE_CYCLES : WINDOW);

    localparam logic [TIMER_WIDTH-1:0] SETTLE_LAST = TIMER_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] TRIAL_LAST  = TIMER_WIDTH'(TRIAL_WAIT - 1);
    localparam logic [TIMER_WIDTH-1:0] WINDOW_LAST = TIMER_WIDTH'(WINDOW - 1);
    localparam logic [COUNT_WIDTH-1:0] TARGET      = COUNT_WIDTH'(WINDOW);

    localparam logic [2:0] ADDR_CTRL    = 3'd0;
    localparam logic [2:0] ADDR_STATUS  = 3'd1;
    localparam logic [2:0] ADDR_BAND    = 3'd2;
    localparam logic [2:0] ADDR_COUNT   = 3'd3;
    localparam logic [2:0] ADDR_LOCKCFG = 3'd4;
    localparam logic [2:0] ADDR_TIMEOUT = 3'd5;

    localparam logic [3:0] LOCK_WINDOWS_RESET = 4'd4;
    localparam logic [7:0] TIMEOUT_RESET      = 8'd8;

    localparam logic [2:0] FIRST_TRIAL = 3'b100;
    localparam logic [2:0] LAST_STEP   = 3'd4;
    localparam logic [1:0] SILENT_LAST = 2'd2;

    typedef enum logic [2:0] {
        S_OFF,
        S_WAKE,
        S_SETTLE,
        S_COUNT,
        S_CLOSED,
        S_RETRY,
        S_FAIL,
        S_REST
    } state_t;

    // ---- Reset and feedback count ----------------------------------------------

    logic                   ref_rst_n;
    logic [COUNT_WIDTH-1:0] fb_gray;
    logic [COUNT_WIDTH-1:0] fb_total;

    reset_sync ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (ref_rst_n)
    );

    fb_counter #(.WIDTH(COUNT_WIDTH)) feedback_counter (
        .fb_clk     (fb_clk),
        .rst_n      (rst_n),
        .count_gray (fb_gray)
    );

    gray_sync #(.WIDTH(COUNT_WIDTH)) feedback_crossing (
        .clk    (ref_clk),
        .rst_n  (ref_rst_n),
        .gray   (fb_gray),
        .binary (fb_total)
    );

    // ---- Register fields --------------------------------------------------------

    logic       enable;
    logic       restart;
    logic       band_override;
    logic [2:0] band_value;
    logic [3:0] lock_windows;
    logic [7:0] timeout;

    logic       search_done;
    logic       lost_lock;
    logic [7:0] last_count;

    logic       write_ctrl;
    logic       clear_lost;

    assign write_ctrl = write && addr == ADDR_CTRL;
    assign clear_lost = write && addr == ADDR_STATUS && wdata[2];

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            enable        <= 1'b1;
            restart       <= 1'b0;
            band_override <= 1'b0;
            band_value    <= 3'd0;
            lock_windows  <= LOCK_WINDOWS_RESET;
            timeout       <= TIMEOUT_RESET;
        end else begin
            restart <= write_ctrl && wdata[1];
            if (write_ctrl) begin
                enable        <= wdata[0];
                band_override <= wdata[2];
                band_value    <= wdata[5:3];
            end
            if (write && addr == ADDR_LOCKCFG) begin
                lock_windows <= wdata[3:0];
            end
            if (write && addr == ADDR_TIMEOUT) begin
                timeout <= wdata;
            end
        end
    end

    // ---- Read data --------------------------------------------------------------

    logic [7:0] read_value;

    always_comb begin
        case (addr)
            ADDR_CTRL:    read_value = {2'b00, band_value, band_override, 1'b0, enable};
            ADDR_STATUS:  read_value = {4'b0000, band_fail, lost_lock, locked, search_done};
            ADDR_BAND:    read_value = {5'b00000, band};
            ADDR_COUNT:   read_value = last_count;
            ADDR_LOCKCFG: read_value = {4'b0000, lock_windows};
            ADDR_TIMEOUT: read_value = timeout;
            default:      read_value = 8'h00;
        endcase
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            rdata <= 8'h00;
        end else if (read) begin
            rdata <= read_value;
        end
    end

    // ---- Window arithmetic ----------------------------------------------------------

    logic [TIMER_WIDTH-1:0]   timer;
    logic [COUNT_WIDTH-1:0]   window_mark;
    logic [COUNT_WIDTH-1:0]   window_count;
    logic [COUNT_WIDTH-1:0]   window_distance;
    logic [7:0]               count_saturated;
    logic                     window_clean;
    logic                     slipped;
    logic                     clean_end;
    logic [COUNT_WIDTH-1:0]   slip_error;
    logic [BALANCE_WIDTH-1:0] slip_extended;
    logic [BALANCE_WIDTH-1:0] balance;
    logic [BALANCE_WIDTH-1:0] running_balance;

    assign window_count    = fb_total - window_mark;
    assign window_distance = window_count < TARGET ? TARGET - window_count : window_count - TARGET;
    assign count_saturated = window_count > 10'd255 ? 8'hff : window_count[7:0];

    // A slip is a cycle in which the count since the window began differs
    // from the cycles since. The counter moves on the falling edge of fb_clk,
    // which in lock sits half a reference period from the rising edge that
    // samples it, so jitter at the aligned edges never reaches the sample. A
    // window is clean only if no cycle of it slipped, even one won back later.
    assign slip_error = window_count - COUNT_WIDTH'(timer) - COUNT_WIDTH'(1);
    assign slipped    = slip_error != '0;
    assign clean_end  = window_clean && !slipped;

    // The balance of cycles gained less cycles lost since a loss of lock is
    // wide enough for the longest timeout with the ring anywhere from stopped
    // to twice the target.
    assign slip_extended   = {{(BALANCE_WIDTH - COUNT_WIDTH){slip_error[COUNT_WIDTH-1]}}, slip_error};
    assign running_balance = balance + slip_extended;

    // ---- Sequencer ----------------------------------------------------------------

    state_t                 state;
    logic [2:0]             step;
    logic [2:0]             kept_band;
    logic [2:0]             other_band;
    logic [COUNT_WIDTH-1:0] kept_distance;
    logic [COUNT_WIDTH-1:0] other_distance;
    logic [COUNT_WIDTH-1:0] best_distance;
    logic                   forced;
    logic [1:0]             silent_windows;
    logic                   retried;
    logic                   lock_seen;
    logic                   timeout_armed;
    logic [7:0]             windows_waited;
    logic [3:0]             streak;
    logic                   window_won;
    logic                   won_now;
    logic                   won_back;
    logic                   nearer;
    logic                   silent;
    logic                   locked_now;
    logic                   timed_out;
    logic                   search_again;
    logic [2:0]             neighbour;
    logic [2:0]             trial_bit;
    logic                   slow;

    // After a loss, a slip that brings the balance back to zero shows the loop
    // at frequency in its band, winning its slips back. Its window starts the
    // timeout again, since a search could not help.
    assign won_now      = lock_seen && !clean_end && running_balance == '0;
    assign won_back     = window_won || won_now;
    assign locked_now   = !locked && clean_end && {1'b0, streak} + 5'd1 >= {1'b0, lock_windows};
    assign timed_out    = timeout_armed && !locked_now && !won_back && !nearer
                       && {1'b0, windows_waited} + 9'd1 >= {1'b0, timeout};

    // Until the first lock after a close, a window whose count lies nearer 64
    // than any before it shows a loop still pulling in, and starts the timeout
    // again. The distance falls by a count each time, so the windows added are
    // bounded by the distance that the search read at the preset.
    assign nearer       = !lock_seen && window_distance < best_distance;

    // A search window without a feedback edge reads a stopped ring or
    // divider, which must not steer the search.
    assign silent       = window_count == '0;
    assign search_again = state == S_CLOSED && lock_seen && timer == WINDOW_LAST && timed_out;
    assign neighbour    = band == 3'b111 ? 3'b110 : band + 3'd1;
    assign trial_bit    = 3'b100 >> step;
    assign slow         = window_count < TARGET;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state          <= S_OFF;
            pd             <= 1'b1;
            hold           <= 1'b1;
            pfd_en         <= 1'b0;
            band           <= 3'd0;
            timer          <= '0;
            step           <= 3'd0;
            kept_band      <= 3'd0;
            other_band     <= 3'd0;
            kept_distance  <= '0;
            other_distance <= '0;
            best_distance  <= '0;
            forced         <= 1'b0;
            silent_windows <= 2'd0;
            retried        <= 1'b0;
            lock_seen      <= 1'b0;
            timeout_armed  <= 1'b0;
            windows_waited <= 8'd0;
            streak         <= 4'd0;
            window_mark    <= '0;
            window_clean   <= 1'b0;
            balance        <= '0;
            window_won     <= 1'b0;
            search_done    <= 1'b0;
            locked         <= 1'b0;
            lost_lock      <= 1'b0;
            band_fail      <= 1'b0;
            last_count     <= 8'd0;
        end else begin
            timer <= timer + 1'b1;
            if (clear_lost) begin
                lost_lock <= 1'b0;
            end

            if (!enable) begin

                // power down
                state          <= S_OFF;
                pd             <= 1'b1;
                hold           <= 1'b1;
                pfd_en         <= 1'b0;
                search_done    <= 1'b0;
                locked         <= 1'b0;
                band_fail      <= 1'b0;
                silent_windows <= 2'd0;

            end else if (restart || state == S_OFF || search_again) begin

                // Start, also after a lasting loss or a silent search window.
                // CTRL is read here alone, so a write in the wait acts at the next start.
                state       <= S_WAKE;
                timer       <= '0;
                pd          <= 1'b0;
                hold        <= 1'b1;
                pfd_en      <= 1'b0;
                band        <= band_override ? band_value : FIRST_TRIAL;
                forced      <= band_override;
                step        <= 3'd0;
                retried     <= band_override;
                lock_seen   <= 1'b0;
                search_done <= 1'b0;
                locked      <= 1'b0;
                band_fail   <= 1'b0;
                if (restart) begin
                    silent_windows <= 2'd0;
                end

            end else begin
                case (state)

                    S_WAKE, S_RETRY: begin
                        if (timer == SETTLE_LAST) begin
                            timer <= '0;
                            if (state == S_WAKE && !forced) begin
                                state <= S_SETTLE;
                            end else begin
                                if (state == S_WAKE) begin
                                    search_done   <= 1'b1;
                                    best_distance <= '1;
                                end else begin
                                    best_distance <= other_distance;
                                end
                                state          <= S_CLOSED;
                                hold           <= 1'b0;
                                pfd_en         <= 1'b1;
                                window_mark    <= fb_total;
                                window_clean   <= 1'b1;
                                streak         <= 4'd0;
                                windows_waited <= 8'd0;
                                timeout_armed  <= 1'b1;
                            end
                        end
                    end

                    S_SETTLE: begin
                        if (timer == TRIAL_LAST) begin
                            state       <= S_COUNT;
                            timer       <= '0;
                            window_mark <= fb_total;
                        end
                    end

                    S_COUNT: begin
                        if (timer == WINDOW_LAST && silent) begin

                            // silent window, bias restart or band failure
                            timer <= '0;
                            if (silent_windows == SILENT_LAST) begin
                                state     <= S_FAIL;
                                band_fail <= 1'b1;
                            end else begin
                                state          <= S_REST;
                                pd             <= 1'b1;
                                silent_windows <= silent_windows + 2'd1;
                            end

                        end else if (timer == WINDOW_LAST) begin
                            timer      <= '0;
                            state      <= S_SETTLE;
                            last_count <= count_saturated;
                            step       <= step + 3'd1;

                            // successive approximation, heavier codes run slower
                            if (step < 3'd3) begin
                                band <= (slow ? band & ~trial_bit : band) | (trial_bit >> 1);
                            end

                            // kept code, then its neighbour across the target
                            if (step == 3'd3) begin
                                kept_band     <= band;
                                kept_distance <= window_distance;
                                band          <= neighbour;
                            end

                            // nearer of the two, then close the loop
                            if (step == LAST_STEP) begin
                                if (window_distance < kept_distance) begin
                                    other_band     <= kept_band;
                                    best_distance  <= window_distance;
                                    other_distance <= kept_distance;
                                end else begin
                                    band           <= kept_band;
                                    other_band     <= band;
                                    best_distance  <= kept_distance;
                                    other_distance <= window_distance;
                                end
                                silent_windows <= 2'd0;
                                search_done    <= 1'b1;
                                state          <= S_CLOSED;
                                hold           <= 1'b0;
                                pfd_en         <= 1'b1;
                                window_mark    <= fb_total;
                                window_clean   <= 1'b1;
                                streak         <= 4'd0;
                                windows_waited <= 8'd0;
                                timeout_armed  <= 1'b1;
                            end
                        end
                    end

                    S_CLOSED: begin
                        if (locked && slipped) begin

                            // loss of lock, a new window and the timeout from here
                            locked         <= 1'b0;
                            lost_lock      <= 1'b1;
                            streak         <= 4'd0;
                            timer          <= '0;
                            window_mark    <= fb_total;
                            window_clean   <= 1'b1;
                            balance        <= slip_extended;
                            window_won     <= 1'b0;
                            windows_waited <= 8'd0;
                            timeout_armed  <= 1'b1;

                        end else if (timer == WINDOW_LAST) begin
                            timer        <= '0;
                            window_mark  <= fb_total;
                            window_clean <= 1'b1;
                            balance      <= running_balance;
                            window_won   <= 1'b0;
                            last_count   <= count_saturated;
                            if (nearer) begin
                                best_distance <= window_distance;
                            end
                            if (won_back || nearer) begin
                                windows_waited <= 8'd0;
                            end else if (windows_waited != 8'hff) begin
                                windows_waited <= windows_waited + 8'd1;
                            end

                            // lock after enough clean windows in a row
                            if (locked_now) begin
                                locked        <= 1'b1;
                                lock_seen     <= 1'b1;
                                timeout_armed <= 1'b0;
                                streak        <= 4'd0;
                            end else if (!locked && clean_end) begin
                                streak <= streak + 4'd1;
                            end else if (!locked) begin
                                streak <= 4'd0;
                            end

                            // timeout, then one retry on the other code
                            if (timed_out) begin
                                timer  <= '0;
                                hold   <= 1'b1;
                                pfd_en <= 1'b0;
                                if (retried) begin
                                    state     <= S_FAIL;
                                    band_fail <= 1'b1;
                                end else begin
                                    state      <= S_RETRY;
                                    retried    <= 1'b1;
                                    band       <= other_band;
                                    other_band <= band;
                                end
                            end

                        end else begin
                            if (slipped) begin
                                window_clean <= 1'b0;
                            end
                            if (won_now) begin
                                window_won <= 1'b1;
                            end
                        end
                    end

                    S_REST: begin
                        if (timer == TRIAL_LAST) begin
                            state <= S_OFF;
                        end
                    end

                    default: begin
                        timer <= '0;
                    end

                endcase
            end
        end
    end

endmodule
