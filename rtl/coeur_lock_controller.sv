// ==============================================================================
// coeur_lock_controller.sv  band search, trim, lock and relock sequencer
// ==============================================================================

`timescale 1ns/1ps

module coeur_lock_controller (
    input  logic        clk100,
    input  logic        rst_n,
    input  logic [10:0] count,
    input  logic        wide,
    input  logic [5:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        write,
    output logic        count_enable,
    output logic        count_clear,
    output logic [7:0]  rdata,
    output logic [3:0]  band,
    output logic [3:0]  p,
    output logic [2:0]  trim,
    output logic        hold,
    output logic        align,
    output logic        locked,
    output logic        cal_fail
);

    `include "trim_table.svh"

    // ==========================================================================
    // Constants
    // ==========================================================================

    // register map
    localparam logic [5:0] ADDR_CTRL      = 6'h00;
    localparam logic [5:0] ADDR_STATUS    = 6'h01;
    localparam logic [5:0] ADDR_LOSTCOUNT = 6'h02;
    localparam logic [5:0] ADDR_BAND20    = 6'h03;
    localparam logic [5:0] ADDR_BAND21    = 6'h04;
    localparam logic [5:0] ADDR_WINDOW    = 6'h05;
    localparam logic [5:0] ADDR_LOCKWIN   = 6'h06;
    localparam logic [1:0] PAGE_TRIM20    = 2'b01;
    localparam logic [1:0] PAGE_TRIM21    = 2'b10;

    // state codes, read in STATUS bits 3:0
    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] SETTLE    = 4'd1;
    localparam logic [3:0] SEARCH20  = 4'd2;
    localparam logic [3:0] SEARCH21  = 4'd3;
    localparam logic [3:0] ALIGN     = 4'd4;
    localparam logic [3:0] LOCK_WAIT = 4'd5;
    localparam logic [3:0] LOCKED    = 4'd6;
    localparam logic [3:0] FAIL      = 4'd7;

    // phases of a count window
    localparam logic [1:0] PHASE_CLEAR  = 2'd0;
    localparam logic [1:0] PHASE_OPEN   = 2'd1;
    localparam logic [1:0] PHASE_READ   = 2'd2;
    localparam logic [1:0] PHASE_DECIDE = 2'd3;

    // cycle counts and tolerances
    localparam logic [6:0] SETTLE_CYCLES       = 7'd32;
    localparam logic [6:0] ALIGN_CYCLES        = 7'd8;
    localparam logic [6:0] SEARCH_CLEAR_CYCLES = 7'd4;
    localparam logic [6:0] LOCK_CLEAR_CYCLES   = 7'd1;
    localparam logic [6:0] READ_CYCLES         = 7'd2;
    localparam logic [7:0] WINDOW_LIMIT        = 8'd80;
    localparam logic [7:0] WINDOW_DEFAULT      = 8'd48;
    localparam logic [7:0] LOCKWIN_DEFAULT     = 8'd24;
    localparam logic [10:0] SEARCH_MISS        = 11'd4;
    localparam logic [10:0] LOCK_TOLERANCE     = 11'd1;
    localparam logic [10:0] LOSS_ERROR         = 11'd3;
    localparam logic [2:0] LOCK_WAIT_WINDOWS   = 3'd4;
    localparam logic [7:0] LOST_MAX            = 8'd255;

    // ==========================================================================
    // Register block
    // ==========================================================================

    logic             ctrl_enable;
    logic             ctrl_ratio;
    logic             ctrl_preset;
    logic             restart_pulse;
    logic [3:0]       band20_reg;
    logic [3:0]       band21_reg;
    logic [6:0]       window_reg;
    logic [6:0]       lockwin_reg;
    logic [15:0][2:0] trim20_regs;
    logic [15:0][2:0] trim21_regs;
    logic [7:0]       lost_count;

    logic [3:0]       state;
    logic             store_band;
    logic [3:0]       chosen_code;

    logic [1:0]       page;
    logic [3:0]       entry;

    assign page  = addr[5:4];
    assign entry = addr[3:0];

    // A zero window would never open, so writes of 0 are stored as 1.
    function automatic logic [6:0] window_clamp(input logic [7:0] value);
        if (value > WINDOW_LIMIT)
            window_clamp = WINDOW_LIMIT[6:0];
        else if (value == 8'd0)
            window_clamp = 7'd1;
        else
            window_clamp = value[6:0];
    endfunction

    // writes
    always_ff @(posedge clk100 or negedge rst_n) begin
        if (!rst_n) begin
            ctrl_enable   <= 1'b0;
            ctrl_ratio    <= 1'b0;
            ctrl_preset   <= 1'b0;
            restart_pulse <= 1'b0;
            band20_reg    <= 4'd0;
            band21_reg    <= 4'd0;
            window_reg    <= WINDOW_DEFAULT[6:0];
            lockwin_reg   <= LOCKWIN_DEFAULT[6:0];
            for (int index = 0; index < 16; index++) begin
                trim20_regs[index] <= trim_reset(1'b0, 4'(index));
                trim21_regs[index] <= trim_reset(1'b1, 4'(index));
            end
        end else begin
            restart_pulse <= 1'b0;

            if (write) begin
                if (addr == ADDR_CTRL) begin
                    ctrl_enable   <= wdata[0];
                    ctrl_ratio    <= wdata[1];
                    restart_pulse <= wdata[2];
                    ctrl_preset   <= wdata[3];
                end
                if (addr == ADDR_BAND20)
                    band20_reg <= wdata[3:0];
                if (addr == ADDR_BAND21)
                    band21_reg <= wdata[3:0];
                if (addr == ADDR_WINDOW)
                    window_reg <= window_clamp(wdata);
                if (addr == ADDR_LOCKWIN)
                    lockwin_reg <= window_clamp(wdata);
                if (page == PAGE_TRIM20)
                    trim20_regs[entry] <= wdata[2:0];
                if (page == PAGE_TRIM21)
                    trim21_regs[entry] <= wdata[2:0];
            end

            // the search result overrides a port write on the same edge
            if (store_band && state == SEARCH20)
                band20_reg <= chosen_code;
            if (store_band && state == SEARCH21)
                band21_reg <= chosen_code;
        end
    end

    // reads
    always_comb begin
        rdata = 8'd0;
        case (addr)
            ADDR_CTRL:      rdata = {4'd0, ctrl_preset, 1'b0, ctrl_ratio, ctrl_enable};
            ADDR_STATUS:    rdata = {2'd0, cal_fail, locked, state};
            ADDR_LOSTCOUNT: rdata = lost_count;
            ADDR_BAND20:    rdata = {4'd0, band20_reg};
            ADDR_BAND21:    rdata = {4'd0, band21_reg};
            ADDR_WINDOW:    rdata = {1'b0, window_reg};
            ADDR_LOCKWIN:   rdata = {1'b0, lockwin_reg};
            default: begin
                if (page == PAGE_TRIM20)
                    rdata = {5'd0, trim20_regs[entry]};
                else if (page == PAGE_TRIM21)
                    rdata = {5'd0, trim21_regs[entry]};
            end
        endcase
    end

    // ==========================================================================
    // Count evaluation
    // ==========================================================================

    logic [1:0]  phase;
    logic [6:0]  timer;
    logic [6:0]  span;
    logic [3:0]  code;
    logic [1:0]  bit_index;
    logic        extra;
    logic [3:0]  kept_code;
    logic [10:0] kept_count;
    logic        rejected_valid;
    logic [3:0]  rejected_code;
    logic [10:0] rejected_count;
    logic [2:0]  windows;
    logic        good_run;
    logic        wide_last;
    logic        reload;
    logic        p0;

    logic [10:0] measured;
    logic [10:0] target;
    logic [10:0] error;
    logic [10:0] kept_distance;
    logic [10:0] rejected_distance;
    logic        kept_nearer;
    logic [3:0]  trial_bit;
    logic        more_capacitance;
    logic [3:0]  settled_code;
    logic        ratio_change;
    logic [3:0]  relock_band;
    logic [2:0]  relock_trim;

    function automatic logic [10:0] distance(input logic [10:0] a, input logic [10:0] b);
        distance = (a >= b) ? a - b : b - a;
    endfunction

    // The overflow bit is sticky, so an overflowed count reads as the largest value.
    assign measured = count[10] ? 11'h7ff : {1'b0, count[9:0]};

    // five fo2 edges a reference cycle, two reference cycles a clk100 cycle
    assign target = {1'b0, span, 3'd0} + {3'd0, span, 1'b0};
    assign error  = distance(measured, target);

    // binary search step, a higher code when the trial counts fast
    assign more_capacitance = (measured >= target);
    assign trial_bit        = 4'b0001 << bit_index;
    assign settled_code     = more_capacitance ? code : (code & ~trial_bit);

    // nearer of the final code and its last-tested neighbour
    assign kept_distance     = distance(kept_count, target);
    assign rejected_distance = distance(rejected_count, target);
    assign kept_nearer       = !rejected_valid || (kept_distance <= rejected_distance);
    assign chosen_code       = kept_nearer ? kept_code : rejected_code;
    assign store_band        = (state == SEARCH20 || state == SEARCH21) && (phase == PHASE_DECIDE);

    // relock request
    assign ratio_change = (ctrl_ratio != p0);
    assign relock_band  = ctrl_ratio ? band21_reg : band20_reg;
    assign relock_trim  = ctrl_ratio ? trim21_regs[band21_reg] : trim20_regs[band20_reg];

    // ==========================================================================
    // Sequencer
    // ==========================================================================

    assign p = {3'b010, p0};

    always_ff @(posedge clk100 or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            phase          <= PHASE_CLEAR;
            timer          <= 7'd0;
            span           <= WINDOW_DEFAULT[6:0];
            code           <= 4'd0;
            bit_index      <= 2'd0;
            extra          <= 1'b0;
            kept_code      <= 4'd0;
            kept_count     <= 11'd0;
            rejected_valid <= 1'b0;
            rejected_code  <= 4'd0;
            rejected_count <= 11'd0;
            windows        <= 3'd0;
            good_run       <= 1'b0;
            wide_last      <= 1'b0;
            reload         <= 1'b0;
            lost_count     <= 8'd0;
            p0             <= 1'b0;
            band           <= 4'd0;
            trim           <= 3'd0;
            hold           <= 1'b1;
            align          <= 1'b1;
            count_enable   <= 1'b0;
            count_clear    <= 1'b1;
            locked         <= 1'b0;
            cal_fail       <= 1'b0;
        end else if (!ctrl_enable) begin

            // disabled
            state        <= IDLE;
            phase        <= PHASE_CLEAR;
            hold         <= 1'b1;
            align        <= 1'b1;
            count_enable <= 1'b0;
            count_clear  <= 1'b1;
            locked       <= 1'b0;
            cal_fail     <= 1'b0;

        end else if (state == IDLE || restart_pulse) begin

            // cold start
            lost_count   <= 8'd0;
            locked       <= 1'b0;
            cal_fail     <= 1'b0;
            hold         <= 1'b1;
            count_enable <= 1'b0;
            count_clear  <= 1'b1;
            phase        <= PHASE_CLEAR;
            if (ctrl_preset) begin
                state  <= ALIGN;
                align  <= 1'b1;
                reload <= 1'b1;
            end else begin
                state  <= SETTLE;
                align  <= 1'b0;
                timer  <= SETTLE_CYCLES - 7'd1;
                p0     <= 1'b0;
                band   <= 4'b1000;
            end

        end else begin
            case (state)

                // ----------------------------------------------------------
                SETTLE: begin
                    if (timer == 7'd0) begin
                        state          <= SEARCH20;
                        p0             <= 1'b0;
                        code           <= 4'b1000;
                        band           <= 4'b1000;
                        bit_index      <= 2'd3;
                        extra          <= 1'b0;
                        rejected_valid <= 1'b0;
                        phase          <= PHASE_CLEAR;
                        timer          <= SEARCH_CLEAR_CYCLES - 7'd1;
                        span           <= window_reg;
                        count_clear    <= 1'b1;
                    end else begin
                        timer <= timer - 7'd1;
                    end
                end

                // ----------------------------------------------------------
                SEARCH20, SEARCH21: begin
                    case (phase)
                        PHASE_CLEAR: begin
                            if (timer == 7'd0) begin
                                phase        <= PHASE_OPEN;
                                timer        <= span - 7'd1;
                                count_clear  <= 1'b0;
                                count_enable <= 1'b1;
                            end else begin
                                timer <= timer - 7'd1;
                            end
                        end

                        PHASE_OPEN: begin
                            if (timer == 7'd0) begin
                                phase        <= PHASE_READ;
                                timer        <= READ_CYCLES - 7'd1;
                                count_enable <= 1'b0;
                            end else begin
                                timer <= timer - 7'd1;
                            end
                        end

                        PHASE_READ: begin
                            if (timer != 7'd0) begin
                                timer <= timer - 7'd1;
                            end else if (extra) begin
                                kept_code  <= code;
                                kept_count <= measured;
                                phase      <= PHASE_DECIDE;
                            end else begin
                                if (more_capacitance) begin
                                    kept_code  <= code;
                                    kept_count <= measured;
                                end else begin
                                    rejected_valid <= 1'b1;
                                    rejected_code  <= code;
                                    rejected_count <= measured;
                                end

                                if (bit_index != 2'd0) begin
                                    code        <= settled_code | (trial_bit >> 1);
                                    band        <= settled_code | (trial_bit >> 1);
                                    bit_index   <= bit_index - 2'd1;
                                    phase       <= PHASE_CLEAR;
                                    timer       <= SEARCH_CLEAR_CYCLES - 7'd1;
                                    span        <= window_reg;
                                    count_clear <= 1'b1;
                                end else if (settled_code == 4'd0) begin
                                    // no trial counts code 0, so it gets a window of its own
                                    extra       <= 1'b1;
                                    code        <= 4'd0;
                                    band        <= 4'd0;
                                    phase       <= PHASE_CLEAR;
                                    timer       <= SEARCH_CLEAR_CYCLES - 7'd1;
                                    span        <= window_reg;
                                    count_clear <= 1'b1;
                                end else begin
                                    phase <= PHASE_DECIDE;
                                end
                            end
                        end

                        PHASE_DECIDE: begin
                            band <= chosen_code;
                            if ((kept_nearer ? kept_distance : rejected_distance) > SEARCH_MISS) begin
                                state    <= FAIL;
                                cal_fail <= 1'b1;
                            end else if (state == SEARCH20) begin
                                state          <= SEARCH21;
                                p0             <= 1'b1;
                                code           <= 4'b1000;
                                band           <= 4'b1000;
                                bit_index      <= 2'd3;
                                extra          <= 1'b0;
                                rejected_valid <= 1'b0;
                                phase          <= PHASE_CLEAR;
                                timer          <= SEARCH_CLEAR_CYCLES - 7'd1;
                                span           <= window_reg;
                                count_clear    <= 1'b1;
                            end else begin
                                state  <= ALIGN;
                                align  <= 1'b1;
                                reload <= 1'b1;
                            end
                        end
                    endcase
                end

                // ----------------------------------------------------------
                ALIGN: begin
                    if (reload || ratio_change) begin
                        reload <= 1'b0;
                        p0     <= ctrl_ratio;
                        band   <= relock_band;
                        trim   <= relock_trim;
                        timer  <= ALIGN_CYCLES - 7'd1;
                    end else if (timer != 7'd0) begin
                        timer <= timer - 7'd1;
                    end else begin
                        state       <= LOCK_WAIT;
                        hold        <= 1'b0;
                        align       <= 1'b0;
                        windows     <= 3'd0;
                        good_run    <= 1'b0;
                        phase       <= PHASE_CLEAR;
                        timer       <= LOCK_CLEAR_CYCLES - 7'd1;
                        span        <= lockwin_reg;
                        count_clear <= 1'b1;
                    end
                end

                // ----------------------------------------------------------
                LOCK_WAIT, LOCKED: begin
                    if (ratio_change) begin
                        state        <= ALIGN;
                        hold         <= 1'b1;
                        align        <= 1'b1;
                        reload       <= 1'b1;
                        locked       <= 1'b0;
                        count_enable <= 1'b0;
                        count_clear  <= 1'b1;
                    end else begin
                        case (phase)
                            PHASE_CLEAR: begin
                                if (timer == 7'd0) begin
                                    phase        <= PHASE_OPEN;
                                    timer        <= span - 7'd1;
                                    count_clear  <= 1'b0;
                                    count_enable <= 1'b1;
                                end else begin
                                    timer <= timer - 7'd1;
                                end
                            end

                            PHASE_OPEN: begin
                                if (timer == 7'd0) begin
                                    phase        <= PHASE_READ;
                                    timer        <= READ_CYCLES - 7'd1;
                                    count_enable <= 1'b0;
                                end else begin
                                    timer <= timer - 7'd1;
                                end
                            end

                            default: begin
                                if (timer != 7'd0) begin
                                    timer <= timer - 7'd1;
                                end else begin
                                    phase       <= PHASE_CLEAR;
                                    timer       <= LOCK_CLEAR_CYCLES - 7'd1;
                                    span        <= lockwin_reg;
                                    count_clear <= 1'b1;

                                    if (state == LOCK_WAIT) begin
                                        // lock wait
                                        windows <= windows + 3'd1;
                                        if (error <= LOCK_TOLERANCE && !wide) begin
                                            good_run <= 1'b1;
                                            if (good_run) begin
                                                state     <= LOCKED;
                                                locked    <= 1'b1;
                                                wide_last <= 1'b0;
                                            end
                                        end else begin
                                            good_run <= 1'b0;
                                        end
                                        if (windows == LOCK_WAIT_WINDOWS - 3'd1 &&
                                            !(good_run && error <= LOCK_TOLERANCE && !wide)) begin
                                            state        <= FAIL;
                                            hold         <= 1'b1;
                                            cal_fail     <= 1'b1;
                                            count_clear  <= 1'b0;
                                        end
                                    end else begin
                                        // lock kept or lost
                                        // A lost loop can sit with vctrl on a rail where the band
                                        // flattens, and the phase then walks back too slowly for
                                        // lock wait. It is held and aligned from the stored band first.
                                        wide_last <= wide;
                                        if (error >= LOSS_ERROR || (wide && wide_last)) begin
                                            state    <= ALIGN;
                                            hold     <= 1'b1;
                                            align    <= 1'b1;
                                            reload   <= 1'b1;
                                            locked   <= 1'b0;
                                            if (lost_count != LOST_MAX)
                                                lost_count <= lost_count + 8'd1;
                                        end
                                    end
                                end
                            end
                        endcase
                    end
                end

                // ----------------------------------------------------------
                default: begin
                    // calibration failed: wait for restart
                    state        <= FAIL;
                    hold         <= 1'b1;
                    count_enable <= 1'b0;
                    count_clear  <= 1'b0;
                    locked       <= 1'b0;
                    cal_fail     <= 1'b1;
                end
            endcase
        end
    end

endmodule
