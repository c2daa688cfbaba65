// ==========================================================================
//  heron_frame.sv -- frame timer and first difference of the count
// ==========================================================================

`timescale 1ns / 1ps

module heron_frame #(
    parameter int WIDTH = 20
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [18:0]      frame_cycles,
    input  logic [WIDTH-1:0] count_next,
    input  logic             range_hi,
    output logic [WIDTH-1:0] word,
    output logic             word_valid,
    output logic             word_range,
    output logic             word_settled
);

    logic [18:0]      cycle;
    logic [WIDTH-1:0] count_at_frame;
    logic             frame_end;
    logic             range_last;
    logic             changed_now;
    logic             changed_before;
    logic             changed_frame;
    logic [1:0]       frames_done;

    assign frame_end     = (cycle + 1'b1 >= frame_cycles);
    assign changed_frame = changed_now || (range_hi != range_last);

    // Frame timer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= '0;
        else if (frame_end)
            cycle <= '0;
        else
            cycle <= cycle + 1'b1;
    end

    // Word at each frame end
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_at_frame <= '0;
            word           <= '0;
            word_valid     <= 1'b0;
            word_range     <= 1'b0;
            word_settled   <= 1'b0;
            frames_done    <= '0;
            changed_before <= 1'b0;
        end else begin
            word_valid <= frame_end;
            if (frame_end) begin
                count_at_frame <= count_next;
                word           <= count_next - count_at_frame;
                word_range     <= range_hi;
                word_settled   <= (frames_done == 2'd2) && !changed_frame && !changed_before;
                changed_before <= changed_frame;
                if (frames_done != 2'd2)
                    frames_done <= frames_done + 1'b1;
            end
        end
    end

    // Range changes within the frame
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_last  <= 1'b0;
            changed_now <= 1'b0;
        end else begin
            range_last <= range_hi;
            if (frame_end)
                changed_now <= 1'b0;
            else if (range_hi != range_last)
                changed_now <= 1'b1;
        end
    end

endmodule
