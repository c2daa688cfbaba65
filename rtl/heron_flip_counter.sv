// ==========================================================================
//  heron_flip_counter.sv -- edge detection and up/down flip counter
// ==========================================================================

`timescale 1ns / 1ps

module heron_flip_counter #(
    parameter int WIDTH   = 20,
    parameter int HOLDOFF = 3
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             up_toggle,
    input  logic             down_toggle,
    output logic [WIDTH-1:0] count,
    output logic [WIDTH-1:0] count_next
);

    logic                       up_last;
    logic                       down_last;
    logic [$clog2(HOLDOFF+1)-1:0] holdoff;
    logic                       counting;
    logic                       up_edge;
    logic                       down_edge;

    // Hold-off after reset
    // The toggles of the analog macro have no reset, so the edge registers
    // follow the synchronised toggles until the synchroniser has filled.
    assign counting  = (holdoff == HOLDOFF);
    assign up_edge   = counting && (up_toggle != up_last);
    assign down_edge = counting && (down_toggle != down_last);

    always_comb begin
        count_next = count;
        if (up_edge && !down_edge)
            count_next = count + 1'b1;
        else if (down_edge && !up_edge)
            count_next = count - 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holdoff   <= '0;
            up_last   <= 1'b0;
            down_last <= 1'b0;
            count     <= '0;
        end else begin
            if (!counting)
                holdoff <= holdoff + 1'b1;
            up_last   <= up_toggle;
            down_last <= down_toggle;
            count     <= count_next;
        end
    end

endmodule
