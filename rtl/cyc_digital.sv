// Logic of the cyclic converter: frame assembly, radix-weighted code and the radix calibration engine.
// We sample DOUT_A on rising and DOUT_B on falling edges, frame the decisions by SOC, and weight a normal
// frame's 14 bits by code weights that a background shift-and-add loop rebuilds from trim_a and trim_b.
// On cal_start the engine collects one frame for each of the four forcings, changing CAL, FORCE_SEL and
// FORCE_VAL only where a frame completes, and iterates all 1,024 radix updates on that one set of decisions.

module cyc_digital (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dout_a,
    input  logic        dout_b,
    input  logic        soc,
    input  logic [15:0] trim_a,
    input  logic [15:0] trim_b,
    input  logic        cal_start,
    output logic [13:0] raw,
    output logic        raw_valid,
    output logic [12:0] code,
    output logic        over_range,
    output logic        cal_done,
    output logic [15:0] ra_a,
    output logic [15:0] ra_b,
    output logic        cal,
    output logic        force_sel,
    output logic        force_val
);

    localparam int WEIGHT_BITS = 23;  // 13 integer and 10 fractional bits of a code weight
    localparam int CODE_FRACTION = 10;
    localparam int RUNNING_BITS = 31;  // running products with 16 fractional bits
    localparam int ACC_BITS = 48;  // jumps with 24 fractional bits, and sign
    localparam logic [23:0] NOMINAL = 24'd15099494;  // 0.9 * 2^24
    localparam logic [9:0] LAST_UPDATE = 10'd1023;

    // input sampling
    logic a_q, b_q, soc_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            a_q   <= 1'b0;
            soc_q <= 1'b0;
        end else begin
            a_q   <= dout_a;
            soc_q <= soc;
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) b_q <= 1'b0;
        else b_q <= dout_b;

    // Pin history: the sequencer takes the pins just after the rising edge two cycles before the one
    // that samples SOC, so that value is in history_1 when the frame's first pair is taken.
    logic [2:0] history_0, history_1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history_0 <= 3'b0;
            history_1 <= 3'b0;
        end else begin
            history_0 <= {cal, force_sel, force_val};
            history_1 <= history_0;
        end

    // code weights
    logic [13:0][WEIGHT_BITS-1:0] weight;
    logic                         weights_ready;

    // frame assembly
    logic        active;
    logic [3:0]  pair;
    logic [2:0]  tag;
    logic [17:0] frame_bits;
    logic [WEIGHT_BITS:0] code_sum;

    wire         frame_cal = soc_q ? history_1[2] : tag[2];
    wire         complete = active && !soc_q && pair == (tag[2] ? 4'd9 : 4'd6);
    wire  [19:0] cal_bits = {frame_bits, a_q, b_q};
    wire  [3:0]  pair_now = soc_q ? 4'd0 : pair;
    wire  [3:0]  slot_a = {pair_now[2:0], 1'b0};
    wire  [3:0]  slot_b = {pair_now[2:0], 1'b1};

    logic [WEIGHT_BITS:0] pair_sum;
    always_comb begin
        pair_sum = '0;
        if (!frame_cal && pair_now < 4'd7) begin
            if (a_q) pair_sum = pair_sum + weight[slot_a];
            if (b_q) pair_sum = pair_sum + weight[slot_b];
        end
    end

    wire [WEIGHT_BITS:0] frame_sum = code_sum + pair_sum;
    wire [WEIGHT_BITS:0] half_up = frame_sum + (WEIGHT_BITS + 1)'(1 << (CODE_FRACTION - 1));
    wire [13:0]          rounded = half_up[WEIGHT_BITS:CODE_FRACTION];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            active     <= 1'b0;
            pair       <= 4'd0;
            tag        <= 3'b0;
            frame_bits <= '0;
            code_sum   <= '0;
            raw        <= '0;
            raw_valid  <= 1'b0;
            code       <= '0;
            over_range <= 1'b0;
        end else begin
            raw_valid <= 1'b0;

            // A SOC inside a frame starts it again, so a broken frame never completes.
            if (soc_q) begin
                active     <= 1'b1;
                pair       <= 4'd1;
                tag        <= history_1;
                frame_bits <= {16'b0, a_q, b_q};
                code_sum   <= pair_sum;
            end else if (active) begin
                pair       <= pair + 4'd1;
                frame_bits <= {frame_bits[15:0], a_q, b_q};
                code_sum   <= frame_sum;
                if (complete) active <= 1'b0;
            end

            if (complete && !tag[2]) begin
                raw       <= {frame_bits[11:0], a_q, b_q};
                raw_valid <= 1'b1;
                if (weights_ready) begin
                    code       <= rounded[13] ? 13'h1fff : rounded[12:0];
                    over_range <= rounded[13];
                end
            end
        end

    // Code weights, rebuilt after reset and after every trim change. Running products W of D14 up to D1
    // are summed in a first pass; a second pass rebuilds them and divides each by the sum, with
    // 13 + 10 quotient bits, so a trim change takes effect within about 800 cycles.
    localparam logic [1:0] W_IDLE = 2'd0, W_ADD = 2'd1, W_MULTIPLY = 2'd2, W_DIVIDE = 2'd3;

    logic [1:0]              weight_state;
    logic                    weight_pass, weights_stale;
    logic [3:0]              position;
    logic [4:0]              weight_count;
    logic [15:0]             snap_a, snap_b;
    logic [RUNNING_BITS-1:0] running, running_sum, partial, remainder;
    logic [WEIGHT_BITS-1:0]  quotient;

    wire [15:0]             multiplier = position[0] ? snap_a : snap_b;
    wire [RUNNING_BITS-1:0] partial_next = (partial + (multiplier[weight_count[3:0]] ? running : '0)) >> 1;
    wire [RUNNING_BITS-1:0] doubled = {remainder[RUNNING_BITS-2:0], 1'b0};
    wire                    fits = doubled >= running_sum;
    wire [WEIGHT_BITS-1:0]  quotient_next = {quotient[WEIGHT_BITS-2:0], fits};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            weight_state  <= W_IDLE;
            weight_pass   <= 1'b0;
            weights_stale <= 1'b1;
            weights_ready <= 1'b0;
            position      <= 4'd0;
            weight_count  <= 5'd0;
            snap_a        <= 16'd0;
            snap_b        <= 16'd0;
            running       <= '0;
            running_sum   <= '0;
            partial       <= '0;
            remainder     <= '0;
            quotient      <= '0;
            weight        <= '0;
        end else begin
            case (weight_state)
                W_IDLE:
                    if (weights_stale || trim_a != snap_a || trim_b != snap_b) begin
                        weights_stale <= 1'b0;
                        snap_a        <= trim_a;
                        snap_b        <= trim_b;
                        running       <= RUNNING_BITS'(1) << 16;
                        running_sum   <= '0;
                        position      <= 4'd13;
                        weight_pass   <= 1'b0;
                        weight_state  <= W_ADD;
                    end

                W_ADD:
                    if (!weight_pass) begin
                        running_sum  <= running_sum + running;
                        partial      <= '0;
                        weight_count <= 5'd0;
                        if (position == 4'd0) begin
                            running     <= RUNNING_BITS'(1) << 16;
                            position    <= 4'd13;
                            weight_pass <= 1'b1;
                        end else begin
                            weight_state <= W_MULTIPLY;
                        end
                    end else begin
                        remainder    <= running;
                        quotient     <= '0;
                        weight_count <= 5'd0;
                        weight_state <= W_DIVIDE;
                    end

                W_MULTIPLY: begin
                    partial      <= partial_next;
                    weight_count <= weight_count + 5'd1;
                    if (weight_count == 5'd15) begin
                        running      <= running + partial_next;
                        position     <= position - 4'd1;
                        weight_state <= W_ADD;
                    end
                end

                W_DIVIDE: begin
                    remainder    <= fits ? doubled - running_sum : doubled;
                    quotient     <= quotient_next;
                    weight_count <= weight_count + 5'd1;
                    if (weight_count == 5'(WEIGHT_BITS - 1)) begin
                        weight[position] <= quotient_next;
                        partial          <= '0;
                        weight_count     <= 5'd0;
                        if (position == 4'd0) begin
                            weights_ready <= 1'b1;
                            weight_state  <= W_IDLE;
                        end else begin
                            weight_state <= W_MULTIPLY;
                        end
                    end
                end
            endcase
        end

    // calibration engine
    localparam logic [2:0] E_IDLE = 3'd0, E_COLLECT = 3'd1, E_STEP = 3'd2, E_MULTIPLY = 3'd3, E_UPDATE = 3'd4;

    logic [2:0]                engine_state;
    logic                      start_q;
    logic [3:0][19:0]          store;
    logic [3:0]                have;
    logic [23:0]               fraction_a, fraction_b;
    logic [9:0]                update;
    logic [4:0]                index;
    logic [4:0]                engine_count;
    logic signed [ACC_BITS-1:0] jump, product;

    // slots: 0 bit 1 forced 1, 1 bit 1 forced 0, 2 bit 2 forced 1, 3 bit 2 forced 0
    wire [1:0] slot = {tag[1], ~tag[0]};
    wire       forced_bit = tag[1] ? cal_bits[18] : cal_bits[19];
    wire       accept = complete && tag[2] && forced_bit == tag[0];
    wire [3:0] have_next = have | (accept ? 4'b1 << slot : 4'b0);

    logic [1:0] missing;
    always_comb begin
        missing = 2'd3;
        for (int candidate = 3; candidate >= 0; candidate--)
            if (!have_next[candidate]) missing = 2'(candidate);
    end

    // Every operand is signed, so that the shifts are arithmetic.
    localparam logic signed [ACC_BITS-1:0] NONE = '0;
    localparam logic signed [ACC_BITS-1:0] ONE = ACC_BITS'(1) << 24;
    localparam logic signed [ACC_BITS-1:0] HALF_STEP = ACC_BITS'(1) << 19;

    // Horner's rule over the differences of the two frames of one bit
    wire        second = update[0];
    wire [19:0] ones = store[{second, 1'b0}];
    wire [19:0] zeros = store[{second, 1'b1}];
    wire        counted = index > 5'd1 || !second;
    wire        one_bit = ones[5'd20 - index];
    wire        zero_bit = zeros[5'd20 - index];
    wire signed [ACC_BITS-1:0] difference = !counted || one_bit == zero_bit ? NONE : one_bit ? ONE : -ONE;

    wire [23:0] step_fraction = index[0] ? fraction_b : fraction_a;
    wire signed [ACC_BITS-1:0] addend = step_fraction[engine_count] ? jump : NONE;
    wire signed [ACC_BITS-1:0] product_next = (product + addend) >>> 1;

    // r -= 2^-20 (jump - 1), rounded, kept within [1, 2)
    wire signed [ACC_BITS-1:0] correction = (jump - ONE + HALF_STEP) >>> 20;
    wire [23:0]                old_fraction = second ? fraction_b : fraction_a;
    wire signed [ACC_BITS-1:0] moved = $signed({24'b0, old_fraction}) - correction;
    wire [23:0]                new_fraction = moved < 0 ? 24'd0 : moved > 48'sh00FFFFFF ? 24'hFFFFFF : moved[23:0];

    function automatic logic [15:0] trim_of(input logic [23:0] fraction);
        logic [24:0] rounded_up;
        rounded_up = {1'b0, fraction} + 25'd128;
        trim_of = rounded_up[24] ? 16'hFFFF : rounded_up[23:8];
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            engine_state <= E_IDLE;
            start_q      <= 1'b0;
            store        <= '0;
            have         <= 4'b0;
            fraction_a   <= NOMINAL;
            fraction_b   <= NOMINAL;
            update       <= 10'd0;
            index        <= 5'd1;
            engine_count <= 5'd0;
            jump         <= '0;
            product      <= '0;
            cal          <= 1'b0;
            force_sel    <= 1'b0;
            force_val    <= 1'b0;
            cal_done     <= 1'b0;
            ra_a         <= 16'd0;
            ra_b         <= 16'd0;
        end else begin
            start_q <= cal_start;

            case (engine_state)
                E_IDLE:
                    if (cal_start && !start_q) begin
                        have         <= 4'b0;
                        cal_done     <= 1'b0;
                        engine_state <= E_COLLECT;
                    end

                // Pins change only here, on the edge where a frame completes, which is never the edge
                // where the sequencer takes them for the next frame.
                E_COLLECT:
                    if (complete) begin
                        if (accept) store[slot] <= cal_bits;
                        have <= have_next;
                        if (&have_next) begin
                            {cal, force_sel, force_val} <= 3'b000;
                            fraction_a   <= NOMINAL;
                            fraction_b   <= NOMINAL;
                            update       <= 10'd0;
                            index        <= 5'd1;
                            jump         <= '0;
                            engine_state <= E_STEP;
                        end else begin
                            {cal, force_sel, force_val} <= {1'b1, missing[1], ~missing[0]};
                        end
                    end

                // A zero jump needs no product, which skips the first index and the leading zeros.
                E_STEP:
                    if (index == 5'd21) begin
                        engine_state <= E_UPDATE;
                    end else if (jump == 0) begin
                        jump  <= difference;
                        index <= index + 5'd1;
                    end else begin
                        product      <= '0;
                        engine_count <= 5'd0;
                        engine_state <= E_MULTIPLY;
                    end

                E_MULTIPLY: begin
                    product      <= product_next;
                    engine_count <= engine_count + 5'd1;
                    if (engine_count == 5'd23) begin
                        jump         <= jump + product_next + difference;
                        index        <= index + 5'd1;
                        engine_state <= E_STEP;
                    end
                end

                E_UPDATE: begin
                    if (second) fraction_b <= new_fraction;
                    else fraction_a <= new_fraction;
                    update <= update + 10'd1;
                    index  <= 5'd1;
                    jump   <= '0;
                    engine_state <= E_STEP;
                    if (update == LAST_UPDATE) begin
                        ra_a         <= trim_of(fraction_a);
                        ra_b         <= trim_of(new_fraction);
                        cal_done     <= 1'b1;
                        engine_state <= E_IDLE;
                    end
                end

                default: engine_state <= E_IDLE;
            endcase
        end

endmodule
