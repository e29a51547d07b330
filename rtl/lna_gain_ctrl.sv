// elavo gain-step controller

`timescale 1ns / 1ps

module lna_gain_ctrl #(
    parameter int DWELL = 2,
    parameter int SETTLE = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic gain_req,
    output logic gain_low,
    output logic gain_ready
);

    // The age counter holds how many cycles the present state will have
    // lasted at the coming edge, and stops at the larger of the two counts.
    localparam int LONGEST = (DWELL > SETTLE) ? DWELL : SETTLE;
    localparam int WIDTH = $clog2(LONGEST + 1);

    logic             reset_meta, reset_sync_n;
    logic             request_meta, request_sync;
    logic [WIDTH-1:0] age;
    logic             change;

    // synchronise the release of reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // synchronise the request
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
        end else begin
            request_meta <= gain_req;
            request_sync <= request_meta;
        end
    end

    assign change = (request_sync != gain_low) && (age >= WIDTH'(DWELL));

    // hold each state for the dwell, then signal ready after the settle count
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            gain_low   <= 1'b0;
            gain_ready <= 1'b0;
            age        <= WIDTH'(1);
        end else if (change) begin
            gain_low   <= request_sync;
            gain_ready <= 1'b0;
            age        <= WIDTH'(1);
        end else begin
            gain_ready <= (age >= WIDTH'(SETTLE));
            if (age != WIDTH'(LONGEST))
                age <= age + WIDTH'(1);
        end
    end

endmodule
