`timescale 1ns / 1ps

module kautrim_ctrl (
    input  logic        clk,
    input  logic        trim,
    input  logic [9:0]  code,
    input  logic [64:0] fuse,
    input  logic        cmp,
    output logic [20:0] steer,
    output logic [64:0] trim_bits,
    output logic        sense_en,
    output logic [64:0] trim_word,
    output logic        done,
    output logic        trim_err
);

    // gain bit 4 and bit 3 of every cell code are stored inverted, so the
    // blank fuse word means gain 16 and every cell at code 8, and the reset
    // word (mid gain, mid codes) equals this mask
    localparam logic [64:0] INVERTED = 65'h1_1111_1111_1111_1110;

    localparam int SETTLE_CLOCKS = 4;
    localparam int HOLD_CLOCKS = 4;

    // plain codes rather than an enum, so that a test can force the two unused ones
    localparam logic [2:0] SETTLE = 3'd0;
    localparam logic [2:0] GAIN = 3'd1;
    localparam logic [2:0] HOLD = 3'd2;
    localparam logic [2:0] CELL = 3'd3;
    localparam logic [2:0] NORMALISE = 3'd4;
    localparam logic [2:0] FINISHED = 3'd5;

    logic [2:0]  state;
    logic [1:0]  release_sync;
    logic        active;
    logic [2:0]  count;
    logic [2:0]  bit_index;
    logic [3:0]  cell_index;
    logic [64:0] word;
    logic        error;

    // reset release
    always_ff @(posedge clk or negedge trim) begin
        if (!trim) begin
            release_sync <= 2'b00;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
        end
    end

    assign active = release_sync[1];

    // gain slot lengths
    function automatic logic [2:0] gain_slot(input logic [2:0] index);
        case (index)
            3'd3, 3'd2: gain_slot = 3'd4;
            default:    gain_slot = 3'd2;
        endcase
    endfunction

    // decided codes
    logic [4:0] gain;
    logic [4:0] gain_decided;
    logic [3:0] cell_code;
    logic [3:0] cell_decided;

    assign gain = word[4:0];
    assign cell_code = word[5 + 4 * cell_index +: 4];

    assign gain_decided = cmp ? gain & ~(5'd1 << bit_index) : gain;
    assign cell_decided = cmp ? cell_code & ~(4'd1 << bit_index) : cell_code;

    // normalisation
    function automatic logic [3:0] centred(input logic [3:0] value, input logic [3:0] mean);
        logic [4:0] raised;
        raised = 5'(value) + 5'd8;
        if (raised < 5'(mean)) begin
            centred = 4'd0;
        end else if (raised - 5'(mean) > 5'd15) begin
            centred = 4'd15;
        end else begin
            centred = 4'(raised - 5'(mean));
        end
    endfunction

    function automatic logic outside(input logic [3:0] value, input logic [3:0] mean);
        logic [4:0] raised;
        raised = 5'(value) + 5'd8;
        outside = raised < 5'(mean) || raised - 5'(mean) > 5'd15;
    endfunction

    logic [7:0]  sum;
    logic [8:0]  doubled;
    logic [3:0]  mean;
    logic [64:0] normalised;
    logic        clamped;

    // a clamped cell keeps an untrimmed code, so the word is flagged
    always_comb begin
        sum = 8'd0;
        for (int k = 0; k < 15; k++) begin
            sum = sum + 8'(word[5 + 4 * k +: 4]);
        end
        doubled = {sum, 1'b0} + 9'd15;
        mean = 4'(doubled / 9'd30);

        normalised = word;
        clamped = 1'b0;
        for (int k = 0; k < 15; k++) begin
            normalised[5 + 4 * k +: 4] = centred(word[5 + 4 * k +: 4], mean);
            clamped = clamped | outside(word[5 + 4 * k +: 4], mean);
        end
    end

    // sequence
    always_ff @(posedge clk or negedge active) begin
        if (!active) begin
            state <= SETTLE;
            count <= 3'(SETTLE_CLOCKS - 1);
            bit_index <= 3'd4;
            cell_index <= 4'd0;
            word <= INVERTED;
            error <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (count == 0) begin
                        state <= GAIN;
                        count <= gain_slot(3'd4);
                    end else begin
                        count <= count - 3'd1;
                    end
                end

                GAIN: begin
                    if (count != 0) begin
                        count <= count - 3'd1;
                    end else if (bit_index != 0) begin
                        word[4:0] <= gain_decided | (5'd1 << (bit_index - 3'd1));
                        bit_index <= bit_index - 3'd1;
                        count <= gain_slot(bit_index - 3'd1);
                    end else begin
                        word[4:0] <= gain_decided;
                        if (gain_decided == 5'd0 || gain_decided == 5'd31) begin
                            error <= 1'b1;
                        end
                        state <= HOLD;
                        count <= 3'(HOLD_CLOCKS - 1);
                    end
                end

                // every cell still holds its trial code 8 from reset when
                // its search starts, so no trial is written here
                HOLD: begin
                    if (count == 0) begin
                        state <= CELL;
                        bit_index <= 3'd3;
                    end else begin
                        count <= count - 3'd1;
                    end
                end

                CELL: begin
                    if (bit_index != 0) begin
                        word[5 + 4 * cell_index +: 4] <= cell_decided | (4'd1 << (bit_index[1:0] - 2'd1));
                        bit_index <= bit_index - 3'd1;
                    end else begin
                        word[5 + 4 * cell_index +: 4] <= cell_decided;
                        if (cell_decided == 4'd0 || cell_decided == 4'd15) begin
                            error <= 1'b1;
                        end
                        if (cell_index == 4'd14) begin
                            state <= NORMALISE;
                        end else begin
                            cell_index <= cell_index + 4'd1;
                            bit_index <= 3'd3;
                        end
                    end
                end

                NORMALISE: begin
                    word <= normalised;
                    error <= error | clamped;
                    state <= FINISHED;
                end

                FINISHED: ;

                // states 6 and 7 are not part of the sequence
                default: begin
                    state <= SETTLE;
                    count <= 3'(SETTLE_CLOCKS - 1);
                    bit_index <= 3'd4;
                    cell_index <= 4'd0;
                    word <= INVERTED;
                    error <= 1'b0;
                end
            endcase
        end
    end

    // outputs
    logic [20:0] decoded;

    for (genvar k = 0; k < 15; k++) begin : thermometer
        assign decoded[k] = code[9:6] > 4'(k);
    end

    assign decoded[20:15] = code[5:0];

    assign trim_word = word ^ INVERTED;

    always_comb begin
        if (!active) begin
            steer = decoded;
            trim_bits = fuse ^ INVERTED;
            sense_en = 1'b0;
            done = 1'b0;
            trim_err = 1'b0;
        end else if (state == FINISHED) begin
            steer = decoded;
            trim_bits = word;
            sense_en = 1'b0;
            done = 1'b1;
            trim_err = error;
        end else begin
            steer = {6'b111111, ~(15'd1 << cell_index)};
            trim_bits = word;

            // cell 0 runs at code 4 while the gain is searched, so the gain
            // rounds to the nearest code instead of truncating
            if (state != CELL && state != NORMALISE) begin
                trim_bits[5 +: 4] = 4'd4;
            end
            sense_en = 1'b1;
            done = 1'b0;
            trim_err = 1'b0;
        end
    end

endmodule
