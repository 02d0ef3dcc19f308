// duiker-link self-test logic

`timescale 1ns / 1ps

// Every register takes at most two gates from the registers before it,
// because the kit's flip-flops at the slow corner leave little more of the
// 1 ns cycle. Decisions are registered in steps, and a register that would
// drive more than eight others is copied.
module duiker_bist (
    input  logic       clk,
    input  logic       pd,
    input  logic       tm,
    input  logic       rxd,
    output logic       tdata,
    output logic [7:0] count,
    output logic       done,
    output logic       pass
);

    // Payload bit numbers: the first counted bit, and the bits (on the
    // generator's first and second lap) at which arming is judged and the
    // result is taken.
    localparam integer FIRST_COUNTED = 18;
    localparam integer ARM_DEADLINE = 32;
    localparam integer RESULT_BIT = ARM_DEADLINE + 10;
    localparam integer PREAMBLE_BITS = 64;

    // PRBS-9, x^9 + x^5 + 1, bit k leaves from bit 8 of the state after k shifts
    function automatic [8:0] prbs_next(input [8:0] state);
        prbs_next = {state[7:0], state[8] ^ state[4]};
    endfunction

    function automatic [8:0] prbs_state(input integer shifts);
        integer step;
        begin
            prbs_state = 9'h1ff;
            for (step = 0; step < (shifts + 511) % 511; step = step + 1)
                prbs_state = prbs_next(prbs_state);
        end
    endfunction

    // Each state match answers three cycles late, so it looks for the state
    // three shifts earlier.
    localparam [8:0] LOCK_STATE = prbs_state(3);
    localparam [8:0] GENERATOR_START = prbs_state(-PREAMBLE_BITS);
    localparam [8:0] LAST_AHEAD = prbs_state(510 - 3);
    localparam [8:0] DEADLINE_AHEAD = prbs_state(ARM_DEADLINE - 3);
    localparam [8:0] RESULT_AHEAD = prbs_state(RESULT_BIT - 3);
    localparam [8:0] WINDOW_END_AHEAD = prbs_state(FIRST_COUNTED - 3);

    // Reset synchroniser
    logic hold;
    logic [1:0] reset_sync;

    assign hold = pd | ~tm;

    always_ff @(posedge clk or posedge hold)
        if (hold)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    // Copies of the reset
    // Each copy releases at most eight registers, so that its release needs
    // no buffer and lands within the cycle. The keep attribute stops
    // synthesis from merging the copies.
    logic [2:0] reset;

    genvar copy;
    generate
        for (copy = 0; copy < 3; copy = copy + 1) begin : reset_copy
            (* keep *)
            always_ff @(posedge clk or posedge hold)
                if (hold)
                    reset[copy] <= 1'b1;
                else
                    reset[copy] <= ~reset_sync[1];
        end
    endgenerate

    // Pattern generator
    // The generator runs from the release, started 64 states early, so it
    // reaches the all-ones state just as the preamble ends.
    logic alternate;
    logic payload;
    logic wrapped;
    logic [8:0] generator, generator_next;
    logic at_last, at_deadline, at_result;

    assign generator_next = prbs_next(generator);

    always_ff @(posedge clk or posedge reset[0])
        if (reset[0])
            generator[8:1] <= GENERATOR_START[8:1];
        else
            generator[8:1] <= generator_next[8:1];

    always_ff @(posedge clk or posedge reset[1])
        if (reset[1]) begin
            generator[0] <= GENERATOR_START[0];
            alternate <= 1'b0;
            payload <= 1'b0;
            wrapped <= 1'b0;
            tdata <= 1'b0;
        end else begin
            generator[0] <= generator_next[0];
            alternate <= ~alternate;
            payload <= payload | at_last;
            wrapped <= wrapped | (payload & at_last);
            tdata <= payload ? generator[8] : ~alternate;
        end

    duiker_bist_match #(.STATE(LAST_AHEAD)) last_match (.clk(clk), .value(generator), .found(at_last), .absent());
    duiker_bist_match #(.STATE(DEADLINE_AHEAD)) deadline_match (.clk(clk), .value(generator), .found(at_deadline), .absent());
    duiker_bist_match #(.STATE(RESULT_AHEAD)) result_match (.clk(clk), .value(generator), .found(at_result), .absent());

    // Sample rxd on both edges
    // A latch open while clk is high holds the falling-edge sample until the
    // rising edge, so the registers after it get a whole cycle where a
    // falling-edge flip-flop would leave them half a cycle.
    logic rise_first, rise_second, rise_next, rise_sample;
    logic fall_first, fall_second, fall_next, fall_sample;

    always_latch
        if (clk)
            fall_first <= rxd;

    always_ff @(posedge clk) begin
        rise_first <= rxd;
        rise_second <= rise_first;
        rise_next <= rise_second;
        rise_sample <= rise_next;
        fall_second <= fall_first;
        fall_next <= fall_second;
        fall_sample <= fall_next;
    end

    // Checkers, one for each sampling edge
    // Each bit's toggle, miss and lock condition are registered from the
    // sample before it, so that they arrive together with the bit.
    logic [1:0] early_samples, upcoming_samples, samples;
    logic [1:0] armed;
    logic [15:0] reports;

    assign early_samples = {fall_second, rise_second};
    assign upcoming_samples = {fall_next, rise_next};
    assign samples = {fall_sample, rise_sample};

    genvar edge_index;
    generate
        for (edge_index = 0; edge_index < 2; edge_index = edge_index + 1) begin : edge_checker
            logic [4:0] reset;
            logic early, upcoming, sample;
            logic ones, toggled, run_step, run_clear, miss, hit;
            logic [8:0] expect_state;
            logic [15:0] run;
            logic run_thirty, qualified, ready, waiting;
            logic hunting, locked, arming, counting, finished, is_armed;
            logic window_end, window_open;
            logic counted;
            logic [8:0] errors;
            logic [8:1] carries;
            logic report_valid;
            logic [7:0] report;

            for (copy = 0; copy < 5; copy = copy + 1) begin : reset_copy
                (* keep *)
                always_ff @(posedge clk or posedge hold)
                    if (hold)
                        reset[copy] <= 1'b1;
                    else
                        reset[copy] <= ~reset_sync[1];
            end

            assign early = early_samples[edge_index];
            assign upcoming = upcoming_samples[edge_index];
            assign sample = samples[edge_index];

            // Register each bit's events in both senses where both are used.
            // run_step copies toggled for the upper half of the run counter.
            always_ff @(posedge clk) begin
                ones <= early & upcoming;
                run_clear <= upcoming ~^ sample;
                miss <= upcoming ^ expect_state[8];
                hit <= upcoming ~^ expect_state[8];
            end

            (* keep *)
            always_ff @(posedge clk)
                toggled <= upcoming ^ sample;

            (* keep *)
            always_ff @(posedge clk)
                run_step <= upcoming ^ sample;

            // Follow the pattern once locked
            // While unlocked the expected state waits at the lock state. Bits
            // 2 and 3 of the payload are both ones, so that state's top bit
            // also predicts the bit after the pair that locks. Its feedback
            // bit equals its own bit 0, so bit 0 needs no hold.
            always_ff @(posedge clk) begin
                expect_state[8:1] <= locked ? expect_state[7:0] : LOCK_STATE[8:1];
                expect_state[0] <= expect_state[8] ^ expect_state[4];
            end

            duiker_bist_match #(.STATE(WINDOW_END_AHEAD)) window_match (
                .clk(clk), .value(expect_state), .found(window_end), .absent(window_open));

            // Count the run of toggles
            // The run counter is a Johnson counter, whose steps are told by two
            // bits each. Qualified follows the 31st toggle in a row, and ready
            // marks a pair of ones right after the 32nd.
            always_ff @(posedge clk or posedge reset[0])
                if (reset[0])
                    run[7:0] <= 8'd0;
                else
                    run[7:0] <= run_clear ? 8'd0 : {run[6:0], ~run[15]};

            always_ff @(posedge clk or posedge reset[1])
                if (reset[1])
                    run[15:8] <= 8'd0;
                else
                    run[15:8] <= run_step ? run[14:7] : 8'd0;

            always_ff @(posedge clk) begin
                run_thirty <= toggled & run[13] & ~run[12];
                ready <= toggled & qualified & ones;
                waiting <= ~(toggled & qualified & ones);
            end

            // Lock, arm and count
            // Locking needs a pair of ones. A pair of zeros stands for an
            // all-zero register, which is how rxd stuck low looks. The checker
            // arms when the expected state first reaches the window end, 16
            // correct bits after the lock, and a miss before then unlocks it.
            always_ff @(posedge clk or posedge reset[2])
                if (reset[2]) begin
                    qualified <= 1'b0;
                    hunting <= 1'b1;
                    locked <= 1'b0;
                    arming <= 1'b0;
                    counting <= 1'b0;
                    finished <= 1'b0;
                    is_armed <= 1'b0;
                end else begin
                    qualified <= toggled & (qualified | run_thirty);
                    hunting <= (hunting & waiting) | (arming & miss);
                    locked <= ~((hunting & waiting) | (arming & miss));
                    arming <= (hunting & ready) | (arming & hit & window_open);
                    counting <= (arming & hit & window_end) | (counting & window_open);
                    finished <= finished | (counting & window_end);
                    is_armed <= counting | finished;
                end

            always_ff @(posedge clk)
                counted <= counting & miss;

            // Error counter
            // Every bit carries into the next through a register, so the
            // count settles nine cycles after the last miss. Nine bits hold
            // every bit of the window, so the counter needs no saturation.
            always_ff @(posedge clk or posedge reset[3])
                if (reset[3])
                    errors[7:0] <= 8'd0;
                else
                    errors[7:0] <= errors[7:0] ^ {carries[7:1], counted};

            always_ff @(posedge clk or posedge reset[4])
                if (reset[4])
                    carries <= 8'd0;
                else
                    carries <= {carries[7:1], counted} & errors[7:0];

            always_ff @(posedge clk or posedge reset[2])
                if (reset[2])
                    errors[8] <= 1'b0;
                else
                    errors[8] <= errors[8] ^ carries[8];

            always_ff @(posedge clk) begin
                report_valid <= finished & ~errors[8];
                report <= report_valid ? errors[7:0] : 8'hff;
            end

            assign armed[edge_index] = is_armed;
            assign reports[edge_index*8 +: 8] = report;
        end
    endgenerate

    // Lower count of the two edges
    // The reports hold still long before the result is taken, so the
    // compare runs over several registered steps. The lower count is zero
    // when either count is.
    logic [7:0] rise_report, fall_report;
    logic [7:0] bit_less, bit_equal;
    logic [3:0] pair_less, pair_equal;
    logic [1:0] half_less, half_equal;
    logic fall_lower, rise_lower;
    logic [7:0] fall_part, rise_part;
    logic [7:0] lowest;
    logic [3:0] rise_zero_pair, fall_zero_pair;
    logic rise_zero, fall_zero;

    assign rise_report = reports[7:0];
    assign fall_report = reports[15:8];

    always_ff @(posedge clk) begin
        bit_less <= ~fall_report & rise_report;
        bit_equal <= fall_report ~^ rise_report;
        for (int pair = 0; pair < 4; pair++) begin
            pair_less[pair] <= bit_less[2*pair + 1] | (bit_equal[2*pair + 1] & bit_less[2*pair]);
            pair_equal[pair] <= bit_equal[2*pair + 1] & bit_equal[2*pair];
            rise_zero_pair[pair] <= ~|rise_report[2*pair +: 2];
            fall_zero_pair[pair] <= ~|fall_report[2*pair +: 2];
        end
        for (int half = 0; half < 2; half++) begin
            half_less[half] <= pair_less[2*half + 1] | (pair_equal[2*half + 1] & pair_less[2*half]);
            half_equal[half] <= pair_equal[2*half + 1] & pair_equal[2*half];
        end
        fall_lower <= half_less[1] | (half_equal[1] & half_less[0]);
        rise_lower <= ~(half_less[1] | (half_equal[1] & half_less[0]));
        fall_part <= fall_lower ? fall_report : 8'd0;
        rise_part <= rise_lower ? rise_report : 8'd0;
        lowest <= fall_part | rise_part;
        rise_zero <= &rise_zero_pair;
        fall_zero <= &fall_zero_pair;
    end

    // Result
    // The ends of the test are registered as they come, the values to load
    // are ready before them, and the outputs load two cycles after an end.
    logic first_lap, second_lap, unarmed;
    logic deadline_end, result_end;
    logic [1:0] ending;
    logic [7:0] value;
    logic pass_value;

    always_ff @(posedge clk) begin
        first_lap <= payload & ~wrapped & ~done;
        second_lap <= wrapped;
        unarmed <= armed == 2'b00;
        deadline_end <= first_lap & at_deadline & unarmed;
        result_end <= wrapped & at_result & ~done;
        value <= second_lap ? lowest : 8'hff;
        pass_value <= ~first_lap & (rise_zero | fall_zero);
    end

    generate
        for (copy = 0; copy < 2; copy = copy + 1) begin : ending_copy
            (* keep *)
            always_ff @(posedge clk)
                ending[copy] <= deadline_end | result_end;
        end
    endgenerate

    always_ff @(posedge clk or posedge reset[1])
        if (reset[1]) begin
            done <= 1'b0;
            pass <= 1'b0;
        end else begin
            done <= done | ending[0];
            pass <= pass | (ending[0] & pass_value);
        end

    always_ff @(posedge clk or posedge reset[2])
        if (reset[2])
            count <= 8'd0;
        else
            count <= count | ({{4{ending[1]}}, {4{ending[0]}}} & value);

endmodule

// State match in three registered steps
module duiker_bist_match #(
    parameter logic [8:0] STATE = 9'h1ff
) (
    input  logic       clk,
    input  logic [8:0] value,
    output logic       found,
    output logic       absent
);

    logic [4:0] part;
    logic [1:0] group;

    always_ff @(posedge clk) begin
        for (int index = 0; index < 4; index++)
            part[index] <= value[2*index +: 2] == STATE[2*index +: 2];
        part[4] <= value[8] == STATE[8];
        group <= {&part[4:3], &part[2:0]};
        found <= &group;
        absent <= ~&group;
    end

endmodule
