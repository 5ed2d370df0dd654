// Logic of the cyclic converter: frame assembly, radix-weighted code and the radix calibration engine.
// We sample DOUT_A on rising and DOUT_B on falling edges, frame the decisions by SOC, and weight a normal
// frame's 14 bits by code weights rebuilt from trim_a and trim_b. On cal_start the engine collects 256 frames
// for each of the four forcings, keeps per decision the ones of the forced-1 frames less those of the
// forced-0 frames, and iterates all 1,024 radix updates on those counts, which makes each jump a mean of
// 256 frames. The rebuild and the engine take turns on one adder and multiplier, and each waits for the other.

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

    localparam int CODE_FRACTION = 10;
    localparam int WEIGHT_BITS = 13 + CODE_FRACTION;
    localparam int SUM_BITS = WEIGHT_BITS + 1;
    localparam int RUNNING_BITS = 30;  // sum of the running products, 16 fractional bits
    localparam int VALUE_BITS = 45;  // jumps: sign, 20 integer and 24 fractional bits
    localparam logic [23:0] NOMINAL = 24'd15099494;  // 0.9 * 2^24
    localparam logic [9:0] LAST_UPDATE = 10'd1023;
    localparam int COUNT_BITS = 10;  // [-256, 256]

    // Integer bits that the weight of D1 .. D14 reaches over all pairs of trim words. The upper bits are
    // never written, so synthesis drops them.
    function automatic logic [WEIGHT_BITS-1:0] weight_mask(input int position);
        int integer_bits;
        integer_bits = position == 0 ? 13 : position == 1 ? 12 : position < 4 ? 11 : 10;
        weight_mask = WEIGHT_BITS'((64'd1 << (integer_bits + CODE_FRACTION)) - 64'd1);
    endfunction

    // The 250 ns clock leaves room for ripple carries, which take fewer cells than the flow's own adder
    // mapping.
    function automatic logic [VALUE_BITS:0] ripple_sum(input logic [VALUE_BITS:0] a, input logic [VALUE_BITS:0] b,
                                                      input logic carry);
        for (int column = 0; column <= VALUE_BITS; column++) begin
            ripple_sum[column] = a[column] ^ b[column] ^ carry;
            carry = a[column] & b[column] | carry & (a[column] ^ b[column]);
        end
    endfunction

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

    // Code weights, D1 D3 .. D13 and D2 D4 .. D14. A rebuild fills built_a and built_b, and both sets
    // are copied to the code's weights at once between two frames, so no code ever mixes old and new
    // weights. Holding the codes instead would drop about 100 conversions at every trim change.
    logic [6:0][WEIGHT_BITS-1:0] weight_a, weight_b, built_a, built_b;
    logic                        weights_ready, fresh;

    // frame assembly
    logic        active;
    logic [3:0]  pair;
    logic [2:0]  tag;
    logic [17:0] frame_bits;
    logic [SUM_BITS-1:0] code_sum;

    wire         frame_cal = soc_q ? history_1[2] : tag[2];
    wire         complete = active && !soc_q && pair == (tag[2] ? 4'd9 : 4'd6);
    wire  [19:0] cal_bits = {frame_bits, a_q, b_q};
    wire  [3:0]  pair_now = soc_q ? 4'd0 : pair;
    wire  [2:0]  entry_now = pair_now[2:0];
    wire         between_frames = !soc_q && (!active || complete);

    // The sum starts from half an LSB, so its top bits are the rounded code.
    wire use_pair = !frame_cal && pair_now < 4'd7;
    wire [SUM_BITS-1:0] start_sum = soc_q ? SUM_BITS'(1 << (CODE_FRACTION - 1)) : code_sum;
    wire [SUM_BITS-1:0] weight_1 = use_pair && a_q ? SUM_BITS'(weight_a[entry_now]) : '0;
    wire [SUM_BITS-1:0] weight_2 = use_pair && b_q ? SUM_BITS'(weight_b[entry_now]) : '0;

    // carry-save, then one ripple
    wire [SUM_BITS-1:0] save_sum = start_sum ^ weight_1 ^ weight_2;
    wire [SUM_BITS-1:0] save_carry = start_sum & weight_1 | start_sum & weight_2 | weight_1 & weight_2;
    wire [VALUE_BITS:0] frame_wide = ripple_sum((VALUE_BITS + 1)'(save_sum), (VALUE_BITS + 1)'({save_carry, 1'b0}), 1'b0);
    wire [SUM_BITS-1:0] frame_sum = frame_wide[SUM_BITS-1:0];
    wire [13:0]         rounded = frame_sum[SUM_BITS-1:CODE_FRACTION];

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
                code_sum   <= frame_sum;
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

    // Shared unit. The rebuild runs after reset and after every trim change: running products W of D14 up
    // to D1 are summed in a first pass, and a second pass rebuilds them and divides each by the sum, with
    // 13 + 10 quotient bits, in about 800 cycles. The engine's jump takes the place of W in the same
    // shift-and-add multiplier, for 24 bits of a radix fraction instead of 16 of a trim word. A request
    // that comes during a rebuild is held until it ends, and a trim change during a calibration waits for it.
    // A new rebuild also waits until the last one's weights are in use.
    localparam logic [3:0] IDLE = 4'd0, W_SUM = 4'd1, W_MULTIPLY = 4'd2, W_ACCUMULATE = 4'd3, W_DIVIDE = 4'd4,
                           E_COLLECT = 4'd8, E_MULTIPLY = 4'd9, E_DIFFERENCE = 4'd10, E_ACCUMULATE = 4'd11,
                           E_UPDATE = 4'd12, E_ROUND_A = 4'd13, E_ROUND_B = 4'd14;

    logic [3:0]                   state;
    logic signed [VALUE_BITS-1:0] value, partial;
    logic [4:0]                   count;

    logic                    weight_pass, weights_stale;
    logic [3:0]              position;
    logic [15:0]             snap_a, snap_b;
    logic [RUNNING_BITS-1:0] running_sum;
    logic [WEIGHT_BITS-1:0]  quotient;

    logic             start_q, start_pending;
    logic [1:0]       forcing;
    logic [7:0]       taken;
    logic [23:0]      fraction_a, fraction_b;
    logic [9:0]       update;
    logic [4:0]       index;

    wire engine_busy = state[3];
    wire start_edge = cal_start && !start_q && !engine_busy;
    wire rebuild = weights_stale || trim_a != snap_a || trim_b != snap_b;

    // multiplier
    wire [15:0] trim_word = position[0] ? snap_a : snap_b;
    wire [23:0] step_fraction = index[0] ? fraction_b : fraction_a;
    wire        multiply_bit = engine_busy ? step_fraction[count] : trim_word[count[3:0]];

    // Forcings in turn: 0 bit 1 forced 1, 1 bit 1 forced 0, 2 bit 2 forced 1, 3 bit 2 forced 0. A frame
    // counts when it carries the present forcing and its forced bit took the forced value, so the frame
    // that is already on its way when the pins change is dropped.
    wire       forced_bit = tag[1] ? cal_bits[18] : cal_bits[19];
    wire       accept = complete && tag[2] && tag[1:0] == {forcing[1], ~forcing[0]} && forced_bit == tag[0];
    wire       forcing_done = accept && &taken;
    wire [1:0] forcing_next = forcing + 2'(forcing_done);

    // Count differences, ones of the forced-1 frames less ones of the forced-0 frames, for D2 .. D20 of
    // bit 1 and D3 .. D20 of bit 2. The forced decision's own count is always 256, and bit 2's jump leaves
    // out D1.
    logic [20:2][COUNT_BITS-1:0] count_one;
    logic [20:3][COUNT_BITS-1:0] count_two;

    // one up or down per decision, as a ripple of toggles
    function automatic logic [COUNT_BITS-1:0] stepped(input logic [COUNT_BITS-1:0] tally, input logic enable,
                                                      input logic down);
        for (int column = 0; column < COUNT_BITS; column++) begin
            stepped[column] = tally[column] ^ enable;
            enable = enable & (tally[column] ^ down);
        end
    endfunction

    // Horner's rule over the count differences of one bit
    wire                         second = update[0];
    wire [20:1][COUNT_BITS-1:0]  counts_one = {count_one, COUNT_BITS'(256)};
    wire [20:1][COUNT_BITS-1:0]  counts_two = {count_two, COUNT_BITS'(256), COUNT_BITS'(0)};
    wire [COUNT_BITS-1:0]        difference = second ? counts_two[index] : counts_one[index];
    wire                         last_index = index == 5'd20;

    // A count is 2^8 times a mean difference, so it enters at 2^(24 - 8). The last one also carries the
    // update's -1 LSB and its rounding, 2^-24 (2^19 - 2^24) or -248 counts, so the update is r -= jump >>> 20.
    wire signed [COUNT_BITS:0]  step_count = $signed({difference[COUNT_BITS-1], difference})
                                           - (last_index ? 11'sd248 : 11'sd0);
    wire signed [VALUE_BITS:0]  step_term = {{(VALUE_BITS - COUNT_BITS - 16){step_count[COUNT_BITS]}}, step_count, 16'b0};

    // one adder for every step
    wire [23:0] chosen_fraction = state == E_ROUND_B || (state == E_UPDATE && second) ? fraction_b : fraction_a;
    wire [RUNNING_BITS:0] doubled = {partial[RUNNING_BITS-1:0], 1'b0};

    logic signed [VALUE_BITS:0] term_a, term_b;
    logic                       carry_in;
    always_comb begin
        term_a   = (VALUE_BITS + 1)'(partial);
        term_b   = '0;
        carry_in = 1'b0;
        case (state)
            W_SUM: begin
                term_a = (VALUE_BITS + 1)'(running_sum);
                term_b = (VALUE_BITS + 1)'(value);
            end
            W_MULTIPLY, E_MULTIPLY: if (multiply_bit) term_b = (VALUE_BITS + 1)'(value);
            W_ACCUMULATE, E_ACCUMULATE: term_b = (VALUE_BITS + 1)'(value);
            W_DIVIDE: begin
                term_a   = (VALUE_BITS + 1)'(doubled);
                term_b   = ~(VALUE_BITS + 1)'(running_sum);
                carry_in = 1'b1;
            end
            E_DIFFERENCE: term_b = step_term;
            E_UPDATE: begin
                term_a   = (VALUE_BITS + 1)'(chosen_fraction);
                term_b   = ~((VALUE_BITS + 1)'(value) >>> 20);
                carry_in = 1'b1;
            end
            E_ROUND_A, E_ROUND_B: begin
                term_a = (VALUE_BITS + 1)'(chosen_fraction);
                term_b = (VALUE_BITS + 1)'(128);
            end
            default: ;
        endcase
    end

    wire signed [VALUE_BITS:0]   total = $signed(ripple_sum(term_a, term_b, carry_in));
    wire signed [VALUE_BITS-1:0] halved = total[VALUE_BITS:1];

    // divider
    wire                   fits = !total[VALUE_BITS];
    wire [WEIGHT_BITS-1:0] quotient_next = {quotient[WEIGHT_BITS-2:0], fits};

    // radix kept within [1, 2)
    wire [23:0] new_fraction = total[VALUE_BITS] ? 24'd0 : |total[VALUE_BITS-1:24] ? 24'hFFFFFF : total[23:0];

    function automatic logic [15:0] trim_of(input logic [24:0] rounded_up);
        trim_of = rounded_up[24] ? 16'hFFFF : rounded_up[23:8];
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= IDLE;
            value         <= '0;
            partial       <= '0;
            count         <= 5'd0;
            weight_pass   <= 1'b0;
            weights_stale <= 1'b1;
            weights_ready <= 1'b0;
            fresh         <= 1'b0;
            position      <= 4'd0;
            snap_a        <= 16'd0;
            snap_b        <= 16'd0;
            running_sum   <= '0;
            quotient      <= '0;
            weight_a      <= '0;
            weight_b      <= '0;
            built_a       <= '0;
            built_b       <= '0;
            start_q       <= 1'b0;
            start_pending <= 1'b0;
            forcing       <= 2'd0;
            taken         <= 8'd0;
            count_one     <= '0;
            count_two     <= '0;
            fraction_a    <= NOMINAL;
            fraction_b    <= NOMINAL;
            update        <= 10'd0;
            index         <= 5'd1;
            cal           <= 1'b0;
            force_sel     <= 1'b0;
            force_val     <= 1'b0;
            cal_done      <= 1'b0;
            ra_a          <= 16'd0;
            ra_b          <= 16'd0;
        end else begin
            start_q <= cal_start;
            if (start_edge) begin
                start_pending <= 1'b1;
                cal_done      <= 1'b0;
            end

            if (fresh && between_frames) begin
                weight_a      <= built_a;
                weight_b      <= built_b;
                weights_ready <= 1'b1;
                fresh         <= 1'b0;
            end

            case (state)
                IDLE:
                    if (rebuild) begin
                        if (!fresh) begin
                            weights_stale <= 1'b0;
                            snap_a        <= trim_a;
                            snap_b        <= trim_b;
                            value         <= VALUE_BITS'(1) << 16;
                            running_sum   <= '0;
                            position      <= 4'd13;
                            weight_pass   <= 1'b0;
                            state         <= W_SUM;
                        end
                    end else if (start_pending || start_edge) begin
                        start_pending <= 1'b0;
                        forcing       <= 2'd0;
                        taken         <= 8'd0;
                        count_one     <= '0;
                        count_two     <= '0;
                        state         <= E_COLLECT;
                    end

                // code weights
                W_SUM: begin
                    running_sum <= total[RUNNING_BITS-1:0];
                    partial     <= '0;
                    count       <= 5'd0;
                    state       <= W_MULTIPLY;
                    if (position == 4'd0) begin
                        value       <= VALUE_BITS'(1) << 16;
                        partial     <= VALUE_BITS'(1) << 16;
                        position    <= 4'd13;
                        weight_pass <= 1'b1;
                        quotient    <= '0;
                        state       <= W_DIVIDE;
                    end
                end

                W_MULTIPLY, E_MULTIPLY: begin
                    partial <= halved;
                    count   <= count + 5'd1;
                    if (count == (engine_busy ? 5'd23 : 5'd15))
                        state <= engine_busy ? E_DIFFERENCE : W_ACCUMULATE;
                end

                // In the second pass the new W is also the dividend.
                W_ACCUMULATE: begin
                    value    <= total[VALUE_BITS-1:0];
                    partial  <= total[VALUE_BITS-1:0];
                    position <= position - 4'd1;
                    quotient <= '0;
                    count    <= 5'd0;
                    state    <= weight_pass ? W_DIVIDE : W_SUM;
                end

                W_DIVIDE: begin
                    partial  <= fits ? total[VALUE_BITS-1:0] : VALUE_BITS'(doubled);
                    quotient <= quotient_next;
                    count    <= count + 5'd1;
                    if (count == 5'(WEIGHT_BITS - 1)) begin
                        for (int entry = 0; entry < 7; entry++)
                            if (position[3:1] == 3'(entry)) begin
                                if (position[0]) built_b[entry] <= quotient_next & weight_mask(2 * entry + 1);
                                else built_a[entry] <= quotient_next & weight_mask(2 * entry);
                            end
                        partial <= '0;
                        count   <= 5'd0;
                        if (position == 4'd0) begin
                            fresh <= 1'b1;
                            state <= IDLE;
                        end else begin
                            state <= W_MULTIPLY;
                        end
                    end
                end

                // Pins change only here, on the edge where a frame completes, which is never the edge
                // where the sequencer takes them for the next frame.
                E_COLLECT:
                    if (complete) begin
                        if (accept) begin
                            for (int decision = 2; decision <= 20; decision++)
                                if (!tag[1]) count_one[decision] <= stepped(count_one[decision], cal_bits[20 - decision], !tag[0]);
                            for (int decision = 3; decision <= 20; decision++)
                                if (tag[1]) count_two[decision] <= stepped(count_two[decision], cal_bits[20 - decision], !tag[0]);
                            taken   <= taken + 8'd1;
                            forcing <= forcing_next;
                        end
                        if (forcing_done && &forcing) begin
                            {cal, force_sel, force_val} <= 3'b000;
                            fraction_a <= NOMINAL;
                            fraction_b <= NOMINAL;
                            update     <= 10'd0;
                            index      <= 5'd1;
                            value      <= '0;
                            partial    <= '0;
                            state      <= E_DIFFERENCE;
                        end else begin
                            {cal, force_sel, force_val} <= {1'b1, forcing_next[1], ~forcing_next[0]};
                        end
                    end

                E_DIFFERENCE: begin
                    partial <= total[VALUE_BITS-1:0];
                    state   <= E_ACCUMULATE;
                end

                // A zero jump needs no product, which skips the leading zeros.
                E_ACCUMULATE: begin
                    value   <= total[VALUE_BITS-1:0];
                    partial <= '0;
                    count   <= 5'd0;
                    index   <= index + 5'd1;
                    if (last_index) state <= E_UPDATE;
                    else if (total == 0) state <= E_DIFFERENCE;
                    else state <= E_MULTIPLY;
                end

                E_UPDATE: begin
                    if (second) fraction_b <= new_fraction;
                    else fraction_a <= new_fraction;
                    update <= update + 10'd1;
                    index  <= 5'd1;
                    value  <= '0;
                    state  <= update == LAST_UPDATE ? E_ROUND_A : E_DIFFERENCE;
                end

                E_ROUND_A: begin
                    partial <= total[VALUE_BITS-1:0];
                    state   <= E_ROUND_B;
                end

                E_ROUND_B: begin
                    ra_a     <= trim_of(partial[24:0]);
                    ra_b     <= trim_of(total[24:0]);
                    cal_done <= 1'b1;
                    state    <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end

endmodule
