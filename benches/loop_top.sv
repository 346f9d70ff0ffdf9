// =============================================================================
// loop_top.sv  controller with preset writes for the settling run
// =============================================================================

`timescale 1ns/1ps

// d_cosim orders the ports of its top module by its own rule, so every input
// is packed into one vector and every output into another.
module loop_top #(
    parameter logic [3:0] BAND20 = 4'd8,
    parameter logic [3:0] BAND21 = 4'd4,
    parameter logic [2:0] TRIM20 = 3'd4,
    parameter logic [2:0] TRIM21 = 3'd4,
    parameter bit         OWN_COUNTER = 1'b0
) (
    input  logic [15:0] inputs,     // rst_n, ratio21, wide, clk100, fo2, count[10:0]
    output logic [16:0] outputs     // band, p, trim, hold, align, count_enable, count_clear, locked, cal_fail
);

    // ------------------------------------------------------------------ unpack
    logic        rst_n, ratio21, wide, clk100, fo2;
    logic [10:0] counter_count;
    assign {rst_n, ratio21, wide, clk100, fo2, counter_count} = inputs;

    logic [3:0] band, p;
    logic [2:0] trim;
    logic       hold, align, count_enable, count_clear, locked, cal_fail;
    assign outputs = {band, p, trim, hold, align, count_enable, count_clear, locked, cal_fail};

    // ------------------------------------------------------------------ register writes
    localparam logic [5:0] CTRL = 6'h00, BAND20_REG = 6'h03, BAND21_REG = 6'h04, LOCKWIN_REG = 6'h06;
    localparam logic [5:0] TRIM20_BASE = 6'h10, TRIM21_BASE = 6'h20;

    logic [5:0] addr;
    logic [7:0] wdata, rdata;
    logic       write;
    logic [2:0] step;
    logic       ratio_written;

    // Presets first, then CTRL with enable and preset. A later change of
    // ratio21 is written into CTRL with the preset bit kept. The lock window
    // is cut to 12 cycles, so that two good windows fit after each release
    // inside the run.
    always_ff @(posedge clk100 or negedge rst_n) begin
        if (!rst_n) begin
            step          <= 3'd0;
            write         <= 1'b0;
            addr          <= 6'h00;
            wdata         <= 8'h00;
            ratio_written <= 1'b0;
        end else begin
            write <= 1'b1;
            case (step)
                3'd0: begin addr <= BAND20_REG;            wdata <= {4'd0, BAND20}; end
                3'd1: begin addr <= BAND21_REG;            wdata <= {4'd0, BAND21}; end
                3'd2: begin addr <= TRIM20_BASE + BAND20;  wdata <= {5'd0, TRIM20}; end
                3'd3: begin addr <= TRIM21_BASE + BAND21;  wdata <= {5'd0, TRIM21}; end
                3'd4: begin addr <= LOCKWIN_REG;           wdata <= 8'd12; end
                3'd5: begin addr <= CTRL;                  wdata <= {4'd0, 1'b1, 1'b0, ratio21, 1'b1};
                            ratio_written <= ratio21; end
                default: begin
                    addr  <= CTRL;
                    wdata <= {4'd0, 1'b1, 1'b0, ratio21, 1'b1};
                    write <= ratio21 != ratio_written;
                    ratio_written <= ratio21;
                end
            endcase
            if (step != 3'd6)
                step <= step + 3'd1;
        end
    end

    // ------------------------------------------------------------------ behavioural search counter
    // The transistor counter costs more than the rest of the settling run, so
    // the run counts fo2 here as search_counter does: enable resampled on the
    // rising fo2 edge, whole periods counted, clear asynchronous, the overflow
    // bit sticky.
    logic        counting;
    logic [10:0] own_count;

    always_ff @(posedge fo2 or posedge count_clear) begin
        if (count_clear) begin
            counting  <= 1'b0;
            own_count <= 11'd0;
        end else begin
            counting <= count_enable;
            if (counting) begin
                own_count[9:0] <= own_count[9:0] + 10'd1;
                if (&own_count[9:0])
                    own_count[10] <= 1'b1;
            end
        end
    end

    logic [10:0] count;
    assign count = OWN_COUNTER ? own_count : counter_count;

    // ------------------------------------------------------------------ controller
    coeur_lock_controller controller (
        .clk100, .rst_n, .count, .wide, .addr, .wdata, .write,
        .count_enable, .count_clear, .rdata, .band, .p, .trim,
        .hold, .align, .locked, .cal_fail
    );

endmodule
