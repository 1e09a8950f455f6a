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

    localparam int COUNT_WIDTH = 10;
    localparam int TOTAL_WIDTH = 12;
    localparam int WINDOW      = 64;
    localparam int TRIAL_WAIT  = 16;
    localparam int TIMER_WIDTH = $clog2(SETTLE_CYCLES > WINDOW ? SETTLE_CYCLES : WINDOW);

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
    localparam logic [2:0] TOLERANCE_RESET    = 3'd1;
    localparam logic [7:0] TIMEOUT_RESET      = 8'd8;

    localparam logic [2:0] FIRST_TRIAL = 3'b100;
    localparam logic [2:0] LAST_STEP   = 3'd4;

    typedef enum logic [2:0] {
        S_OFF,
        S_WAKE,
        S_SETTLE,
        S_COUNT,
        S_CLOSED,
        S_RETRY,
        S_FAIL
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
    logic [2:0] tolerance;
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
            tolerance     <= TOLERANCE_RESET;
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
                tolerance    <= wdata[6:4];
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
            ADDR_LOCKCFG: read_value = {1'b0, tolerance, lock_windows};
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

    logic [TIMER_WIDTH-1:0] timer;
    logic [COUNT_WIDTH-1:0] window_mark;
    logic [COUNT_WIDTH-1:0] window_count;
    logic [COUNT_WIDTH-1:0] window_distance;
    logic [TOTAL_WIDTH-1:0] window_error;
    logic [TOTAL_WIDTH-1:0] slip_total;
    logic [TOTAL_WIDTH-1:0] slip_mark;
    logic [TOTAL_WIDTH-1:0] slip_next;
    logic [TOTAL_WIDTH-1:0] drift;
    logic [TOTAL_WIDTH-1:0] drift_distance;
    logic                   in_tolerance;
    logic                   slipped;
    logic [7:0]             count_saturated;

    // The error is the count so far less the reference cycles so far, so at
    // the end of a window it is the window's count less 64.
    assign window_count    = fb_total - window_mark;
    assign window_distance = window_count < TARGET ? TARGET - window_count : window_count - TARGET;
    assign window_error    = TOTAL_WIDTH'(window_count) - TOTAL_WIDTH'(timer) - TOTAL_WIDTH'(1);
    assign slip_next       = slip_total + window_error;
    assign drift           = slip_next - slip_mark;
    assign drift_distance  = drift[TOTAL_WIDTH-1] ? -drift : drift;
    assign count_saturated = window_count > 10'd255 ? 8'hff : window_count[7:0];

    // During acquisition a window is in tolerance when its count and the slip
    // total since the mark stay inside the tolerance. Once locked the total is
    // checked every cycle and may not move at all. The count is exact in lock,
    // and a loop that slips one cycle and wins it back a few cycles later
    // would pass any check made only at the end of a window.
    assign in_tolerance = window_distance <= COUNT_WIDTH'(tolerance)
                       && drift_distance  <= TOTAL_WIDTH'(tolerance);
    assign slipped      = drift != '0;

    // ---- Sequencer ----------------------------------------------------------------

    state_t                 state;
    logic [2:0]             step;
    logic [2:0]             kept_band;
    logic [2:0]             other_band;
    logic [COUNT_WIDTH-1:0] kept_distance;
    logic                   retried;
    logic                   timeout_armed;
    logic [7:0]             closed_windows;
    logic [3:0]             streak;
    logic                   locked_now;
    logic                   timed_out;
    logic [2:0]             neighbour;
    logic [2:0]             trial_bit;
    logic                   slow;

    assign locked_now = !locked && in_tolerance && {1'b0, streak} + 5'd1 >= {1'b0, lock_windows};
    assign timed_out  = timeout_armed && !locked_now && {1'b0, closed_windows} + 9'd1 >= {1'b0, timeout};
    assign neighbour  = band == 3'b111 ? 3'b110 : band + 3'd1;
    assign trial_bit  = 3'b100 >> step;
    assign slow       = window_count < TARGET;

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
            retried        <= 1'b0;
            timeout_armed  <= 1'b0;
            closed_windows <= 8'd0;
            streak         <= 4'd0;
            window_mark    <= '0;
            slip_total     <= '0;
            slip_mark      <= '0;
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
                state       <= S_OFF;
                pd          <= 1'b1;
                hold        <= 1'b1;
                pfd_en      <= 1'b0;
                search_done <= 1'b0;
                locked      <= 1'b0;
                band_fail   <= 1'b0;

            end else if (restart || state == S_OFF) begin

                // start
                state       <= S_WAKE;
                timer       <= '0;
                pd          <= 1'b0;
                hold        <= 1'b1;
                pfd_en      <= 1'b0;
                band        <= band_override ? band_value : FIRST_TRIAL;
                step        <= 3'd0;
                retried     <= band_override;
                search_done <= 1'b0;
                locked      <= 1'b0;
                band_fail   <= 1'b0;

            end else begin
                case (state)

                    S_WAKE, S_RETRY: begin
                        if (timer == SETTLE_LAST) begin
                            timer <= '0;
                            if (state == S_WAKE && !band_override) begin
                                state <= S_SETTLE;
                            end else begin
                                if (state == S_WAKE) begin
                                    search_done <= 1'b1;
                                end
                                state          <= S_CLOSED;
                                hold           <= 1'b0;
                                pfd_en         <= 1'b1;
                                window_mark    <= fb_total;
                                slip_mark      <= slip_total;
                                streak         <= 4'd0;
                                closed_windows <= 8'd0;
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
                        if (timer == WINDOW_LAST) begin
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
                                    other_band <= kept_band;
                                end else begin
                                    band       <= kept_band;
                                    other_band <= band;
                                end
                                search_done    <= 1'b1;
                                state          <= S_CLOSED;
                                hold           <= 1'b0;
                                pfd_en         <= 1'b1;
                                window_mark    <= fb_total;
                                slip_mark      <= slip_total;
                                streak         <= 4'd0;
                                closed_windows <= 8'd0;
                                timeout_armed  <= 1'b1;
                            end
                        end
                    end

                    S_CLOSED: begin
                        if (locked && slipped) begin

                            // loss of lock, and a new window from here
                            locked      <= 1'b0;
                            lost_lock   <= 1'b1;
                            streak      <= 4'd0;
                            timer       <= '0;
                            window_mark <= fb_total;
                            slip_total  <= slip_next;
                            slip_mark   <= slip_next;

                        end else if (timer == WINDOW_LAST) begin
                            timer       <= '0;
                            window_mark <= fb_total;
                            slip_total  <= slip_next;
                            last_count  <= count_saturated;
                            if (closed_windows != 8'hff) begin
                                closed_windows <= closed_windows + 8'd1;
                            end

                            // lock after enough windows in tolerance
                            if (locked_now) begin
                                locked        <= 1'b1;
                                timeout_armed <= 1'b0;
                                streak        <= 4'd0;
                                slip_mark     <= slip_next;
                            end else if (!locked && in_tolerance) begin
                                streak <= streak + 4'd1;
                            end else if (!locked) begin
                                streak    <= 4'd0;
                                slip_mark <= slip_next;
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
