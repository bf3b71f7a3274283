// CUNIQ power-up sequencer.
// It holds the receiver's divider in reset (DIV_RST high) while the chip is in reset or the
// receiver is disabled. Once the enable EN, brought onto CLK by a two-register synchroniser,
// is seen, DIV_RST falls RELEASE_CYCLES cycles of CLK later, and READY rises READY_CYCLES
// cycles after that, when the baseband outputs have settled. READY is gated by EN itself, so
// it falls as soon as EN does; DIV_RST rises again once the synchroniser sees EN low.

`timescale 1ns / 1ps
`default_nettype none

module cuniq_seq #(
    // CLK cycles from EN seen to DIV_RST falling
    parameter int unsigned RELEASE_CYCLES = 1,
    // CLK cycles from DIV_RST falling to READY rising: 17 cycles of the 24 MHz reference
    // are 0.71 us, the settling after the release that the rx bench measures (its outputs
    // drift under 1% of the tone from READY on, in every mismatch sample at ss)
    parameter int unsigned READY_CYCLES = 17
) (
    input  wire logic CLK,     // reference clock
    input  wire logic RST_N,   // chip reset: asserted asynchronously, released on CLK
    input  wire logic EN,      // receiver enable, asynchronous to CLK
    output logic      DIV_RST, // to the receiver's RST (through a kit cell): high = reset
    output logic      READY    // receiver outputs valid
);

    localparam int unsigned LAST = RELEASE_CYCLES + READY_CYCLES;
    localparam int unsigned WIDTH = $clog2(LAST + 1);

    // reset synchroniser: cleared at once by RST_N, released two CLK rises after it
    logic [1:0] rst_sync;
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    wire logic rst_n_i = rst_sync[1];

    // EN synchroniser. Its registers are cleared by RST_N directly, so that it runs while
    // the reset synchroniser releases: at that release the first register still holds 0,
    // so the second sees no change, and the first is the synchronising stage anyway.
    logic [1:0] en_sync;
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) en_sync <= 2'b00;
        else        en_sync <= {en_sync[0], EN};
    end
    wire logic en_seen = en_sync[1];

    // cycles since EN was seen, held at LAST; cleared while EN is not seen
    logic [WIDTH-1:0] count;
    wire logic [WIDTH-1:0] count_next =
        !en_seen ? '0 : (count == WIDTH'(LAST) ? count : count + 1'b1);

    logic div_rst_q, ready_q;
    always_ff @(posedge CLK or negedge rst_n_i) begin
        if (!rst_n_i) begin
            count     <= '0;
            div_rst_q <= 1'b1;
            ready_q   <= 1'b0;
        end else begin
            count     <= count_next;
            div_rst_q <= count_next < WIDTH'(RELEASE_CYCLES);
            ready_q   <= count_next >= WIDTH'(LAST);
        end
    end

    assign DIV_RST = div_rst_q;
    assign READY   = ready_q & EN;

endmodule

`default_nettype wire
