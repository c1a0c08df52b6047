`timescale 1ns/1ps

// The digital side of the avemdac first stage. It holds the 6-bit trim code,
// which resets to 32 and which the chip's loader writes from non-volatile memory
// after every reset, and registers DH and DL into the stage code with the bubble
// (1, 0) corrected to D = 0. The power-down request is synchronised to clk and
// drives PD, which is high through reset and moves only at a rising edge, while
// the trim code and its register port carry on as usual. Valid is low in power-down,
// and it stays low until the first write, the start-up window after PD falls and
// one whole conversion with the written code have all passed.

module avemdac_ctrl #(
    parameter int STARTUP_CONVERSIONS = 20,  // start-up window after PD falls, in conversions
    parameter logic [5:0] TRIM_RESET = 6'd32 // code 32: a stage gain of exactly two
) (
    input  logic              clk,         // 10 MHz converter clock, rising edge ends a conversion
    input  logic              rst_n,       // active low, asynchronous assert, synchronous release
    // power-down request of the chip, from any clock domain
    input  logic              pd_request,  // active high
    output logic              PD,          // stage power-down, active high
    // register port of the chip's loader
    input  logic              trim_we,     // write enable, one clock
    input  logic [5:0]        trim_wdata,  // stored trim code, bit 0 goes to TRIM0
    // trim lines to the stage, and their read-back for the tester
    output logic              TRIM0,
    output logic              TRIM1,
    output logic              TRIM2,
    output logic              TRIM3,
    output logic              TRIM4,
    output logic              TRIM5,
    output logic [5:0]        trim_rdata,  // {TRIM5, ..., TRIM0}
    // comparator decisions from the stage
    input  logic              DH,
    input  logic              DL,
    // stage code D in two's complement: -1 = 2'b11, 0 = 2'b00, +1 = 2'b01
    // (the port is plain, since the flow's netlist reader takes no signed ports)
    output logic [1:0]        code,
    output logic              valid
);

    // the edge count saturates one past the window: edges_q > STARTUP_CONVERSIONS
    // before an edge means the conversion that edge ends lies beyond the window
    localparam int EDGE_LIMIT = STARTUP_CONVERSIONS + 1;
    localparam int EDGE_BITS = $clog2(EDGE_LIMIT + 1);

    logic [5:0]           trim_q;
    logic                 loaded_q;   // a write has been taken since reset
    logic                 settled_q;  // a whole conversion has begun since the last write
    logic [EDGE_BITS-1:0] edges_q;    // rising edges since PD fell, saturating
    logic                 pd_meta_q;

    // power-down synchroniser
    // Both flops reset high, so a reset in power-down does not wake the stage.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta_q <= 1'b1;
            PD        <= 1'b1;
        end else begin
            pd_meta_q <= pd_request;
            PD        <= pd_meta_q;
        end
    end

    // trim register: reset to 32, written by the loader
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_q <= TRIM_RESET;
        end else if (trim_we) begin
            trim_q <= trim_wdata;
        end
    end

    assign TRIM0 = trim_q[0];
    assign TRIM1 = trim_q[1];
    assign TRIM2 = trim_q[2];
    assign TRIM3 = trim_q[3];
    assign TRIM4 = trim_q[4];
    assign TRIM5 = trim_q[5];
    assign trim_rdata = {TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};

    // thermometer (DH, DL) to D with bubble correction:
    // (0,0) -> -1, (0,1) -> 0, (1,1) -> +1, and the bubble (1,0) -> 0
    //   DH DL | D  | decoded
    //    0  0 | -1 | 11
    //    0  1 |  0 | 00
    //    1  1 | +1 | 01
    //    1  0 |  0 | 00   bubble
    // Written as gates rather than a case, so that an unknown input gives an
    // unknown code in simulation, as it would in silicon.
    logic [1:0] decoded;
    assign decoded[1] = !(DH || DL);
    assign decoded[0] = !(DH ^ DL);

    // the valid sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges_q   <= '0;
            loaded_q  <= 1'b0;
            settled_q <= 1'b0;
            code      <= 2'b00;
            valid     <= 1'b0;
        end else begin
            // PD before an edge is the state of the conversion that edge ends
            if (PD) begin
                edges_q <= '0;
            end else if (edges_q != EDGE_BITS'(EDGE_LIMIT)) begin
                edges_q <= edges_q + 1'b1;
            end
            if (trim_we) begin
                loaded_q <= 1'b1;
            end
            // the conversion that starts at a write's edge runs as the lines move;
            // the one after it is the first whole conversion with the new code
            settled_q <= !trim_we;
            code  <= decoded;
            valid <= !PD && loaded_q && settled_q && (edges_q == EDGE_BITS'(EDGE_LIMIT));
        end
    end

endmodule
