`timescale 1ns/1ps

module osc_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osc,
    input  logic [15:0] lo_bound,
    input  logic [15:0] hi_bound,
    output logic        test,
    output logic        done,
    output logic        pass,
    output logic [15:0] count
);

    localparam logic [3:0]  SKIP_EDGES   = 4'd9;
    localparam logic [4:0]  LAST_PERIOD  = 5'd31;
    localparam logic [15:0] LIMIT        = 16'hffff;

    typedef enum logic [1:0] {IDLE, SKIP, MEASURE} state_t;

    state_t      state;
    logic        osc_meta;
    logic        osc_sync;
    logic        osc_last;
    logic        rise;
    logic [3:0]  skip_edges;
    logic [4:0]  periods;
    logic [15:0] timer;
    logic [15:0] final_count;

    // two-stage synchroniser and edge detect
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_meta <= 1'b0;
            osc_sync <= 1'b0;
            osc_last <= 1'b0;
        end else begin
            osc_meta <= osc;
            osc_sync <= osc_meta;
            osc_last <= osc_sync;
        end
    end

    assign rise = osc_sync & ~osc_last;

    assign final_count = count + 16'd1;

    // The ninth edge closes the eighth whole period, because the first edge
    // after start can come at any phase of the waveform.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            test       <= 1'b0;
            done       <= 1'b0;
            pass       <= 1'b0;
            count      <= 16'd0;
            skip_edges <= 4'd0;
            periods    <= 5'd0;
            timer      <= 16'd0;
        end else if (start) begin
            state      <= SKIP;
            test       <= 1'b1;
            done       <= 1'b0;
            pass       <= 1'b0;
            count      <= 16'd0;
            skip_edges <= 4'd0;
            periods    <= 5'd0;
            timer      <= 16'd0;
        end else begin
            case (state)
                SKIP: begin
                    if (rise) begin
                        timer      <= 16'd0;
                        skip_edges <= skip_edges + 4'd1;
                        if (skip_edges == SKIP_EDGES - 4'd1) begin
                            state <= MEASURE;
                        end
                    end else if (timer == LIMIT) begin
                        state <= IDLE;
                        test  <= 1'b0;
                        done  <= 1'b1;
                        count <= LIMIT;
                    end else begin
                        timer <= timer + 16'd1;
                    end
                end

                MEASURE: begin
                    if (count == LIMIT) begin
                        state <= IDLE;
                        test  <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        count <= final_count;
                        if (rise) begin
                            periods <= periods + 5'd1;
                            if (periods == LAST_PERIOD) begin
                                state <= IDLE;
                                test  <= 1'b0;
                                done  <= 1'b1;
                                pass  <= (final_count >= lo_bound) && (final_count <= hi_bound);
                            end
                        end
                    end
                end

                default: begin
                    state <= IDLE;
                    test  <= 1'b0;
                end
            endcase
        end
    end

endmodule
