// Self-test logic testbench

`timescale 1ns / 1ps

module duiker_bist_tb;

    localparam integer PREAMBLE_BITS = 64;
    localparam integer FIRST_COUNTED = 18;
    localparam integer LAST_COUNTED = FIRST_COUNTED + 510;
    localparam integer DONE_LIMIT = 700;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic tm = 1'b1;
    logic rxd;
    logic tdata;
    logic [7:0] count;
    logic done;
    logic pass;

    always #0.5 clk = ~clk;

    duiker_bist dut (
        .clk(clk), .pd(pd), .tm(tm), .rxd(rxd),
        .tdata(tdata), .count(count), .done(done), .pass(pass)
    );

    channel_model channel (.clk(clk), .restart(pd | ~tm), .tdata(tdata), .rxd(rxd));

    integer failures = 0;
    integer reset_unknowns = 0;
    integer cases = 0;
    integer done_cycles;
    integer first_done_cycles = -1;

    // Reference payload from the recurrence b[n] = b[n-9] ^ b[n-5]
    bit reference [0:510];

    initial begin
        for (int n = 0; n < 511; n++)
            reference[n] = n < 9 ? 1'b1 : reference[n - 9] ^ reference[n - 5];
    end

    // Check tdata against the preamble and the reference payload
    integer sent = -1;
    integer tdata_errors = 0;

    always @(posedge clk) begin
        #0.001;
        if (pd || !tm) begin
            sent = -1;
        end else if (sent >= 0 || tdata) begin
            sent = sent + 1;
            if (sent < PREAMBLE_BITS) begin
                if (tdata !== ~sent[0])
                    tdata_errors = tdata_errors + 1;
            end else if (tdata !== reference[(sent - PREAMBLE_BITS) % 511]) begin
                tdata_errors = tdata_errors + 1;
            end
        end
    end

    // Count x and z bits on the outputs
    function automatic integer unknowns();
        unknowns = 0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if ($isunknown(count[bit_index]))
                unknowns++;
        if ($isunknown(done)) unknowns++;
        if ($isunknown(pass)) unknowns++;
        if ($isunknown(tdata)) unknowns++;
    endfunction

    // Outputs in reset must be known and cleared
    task automatic check_reset(input string name);
        integer found;
        found = unknowns();
        reset_unknowns = reset_unknowns + found;
        if (found != 0 || done !== 1'b0 || pass !== 1'b0 || count !== 8'd0 || tdata !== 1'b0) begin
            $display("FAIL reset %s: count=%b done=%b pass=%b tdata=%b", name, count, done, pass, tdata);
            if (found == 0)
                reset_unknowns = reset_unknowns + 1;
        end else begin
            $display("reset %s: outputs known and cleared", name);
        end
    endtask

    task automatic set_channel(input real delay_cycles, input real isi_cycles, input integer mode);
        channel.delay_cycles = delay_cycles;
        channel.isi_cycles = isi_cycles;
        channel.mode = mode;
        channel.clear_flips();
    endtask

    // Wait for done, by a count of clock cycles
    task automatic wait_done;
        done_cycles = 0;
        while (done !== 1'b1 && done_cycles < DONE_LIMIT) begin
            @(posedge clk);
            done_cycles++;
        end
        #0.2;
    endtask

    task automatic judge(input string name, input integer want_count, input bit want_pass);
        bit failed;
        cases++;
        failed = done !== 1'b1 || count !== want_count[7:0] || pass !== want_pass || tdata_errors != 0;
        if (failed) begin
            failures++;
            $display("FAIL %s: done=%b count=%0d (want %0d) pass=%b (want %0b) tdata errors %0d, %0d cycles",
                     name, done, count, want_count, pass, want_pass, tdata_errors, done_cycles);
        end else begin
            $display("case %s: count=%0d pass=%0b after %0d cycles", name, count, pass, done_cycles);
        end
    endtask

    // Start by pd falling with tm high, and run to done
    task automatic run_case(input string name, input integer want_count, input bit want_pass);
        pd = 1'b1;
        tm = 1'b1;
        repeat (4) @(posedge clk);
        tdata_errors = 0;
        #0.237 pd = 1'b0;
        wait_done();
        judge(name, want_count, want_pass);
    endtask

    string name;
    real delay;

    initial begin
        // Reset from power-up
        #2.3 check_reset("power-up with pd high");

        tm = 1'b0;
        pd = 1'b0;
        #3.1 check_reset("power-up with tm low");

        // Channel delay swept over more than two cycles
        for (int step = 0; step <= 44; step++) begin
            delay = 0.3 + 0.05 * step;
            set_channel(delay, 0.0, channel.NORMAL);
            $sformat(name, "delay %.2f cycles", delay);
            run_case(name, 0, 1'b1);
            if (first_done_cycles < 0) begin
                first_done_cycles = done_cycles;
            end else if (done_cycles != first_done_cycles) begin
                failures++;
                $display("FAIL %s: done after %0d cycles, first case %0d", name, done_cycles, first_done_cycles);
            end
        end

        // Pattern-dependent edge shift
        for (int step = 0; step <= 22; step++) begin
            delay = 0.3 + 0.1 * step;
            set_channel(delay, 0.3, channel.NORMAL);
            $sformat(name, "delay %.2f cycles, 0.3 cycle later after long runs", delay);
            run_case(name, 0, 1'b1);
        end

        // Chosen bit flips after arming
        set_channel(0.7, 0.0, channel.NORMAL);
        channel.flip_payload_bit(FIRST_COUNTED);
        run_case("one flip on the first counted bit", 1, 1'b0);

        set_channel(1.9, 0.0, channel.NORMAL);
        channel.flip_payload_bit(LAST_COUNTED);
        run_case("one flip on the last counted bit", 1, 1'b0);

        set_channel(1.2, 0.0, channel.NORMAL);
        channel.flip_payload_bit(LAST_COUNTED + 1);
        run_case("one flip after the window", 0, 1'b1);

        set_channel(1.2, 0.0, channel.NORMAL);
        for (int flip_index = 0; flip_index < 7; flip_index++)
            channel.flip_payload_bit(40 + 61 * flip_index);
        run_case("seven flips", 7, 1'b0);

        set_channel(2.3, 0.2, channel.NORMAL);
        for (int flip_index = 0; flip_index < 100; flip_index++)
            channel.flip_payload_bit(30 + 5 * flip_index);
        run_case("100 flips", 100, 1'b0);

        set_channel(0.4, 0.0, channel.NORMAL);
        for (int flip_index = 0; flip_index < 255; flip_index++)
            channel.flip_payload_bit(FIRST_COUNTED + 2 * flip_index);
        run_case("255 flips", 255, 1'b0);

        // The last flip carries through seven counter bits, the longest
        // settling, at the longest channel delay.
        set_channel(2.5, 0.3, channel.NORMAL);
        for (int flip_index = 0; flip_index < 128; flip_index++)
            channel.flip_payload_bit(LAST_COUNTED - 2 * flip_index);
        run_case("128 flips ending on the last counted bit", 128, 1'b0);

        set_channel(0.9, 0.0, channel.NORMAL);
        for (int flip_index = 0; flip_index < 300; flip_index++)
            channel.flip_payload_bit(100 + flip_index);
        run_case("300 flips saturate", 255, 1'b0);

        // Channels that must never pass
        set_channel(1.0, 0.0, channel.STUCK_LOW);
        run_case("rxd stuck low", 255, 1'b0);

        set_channel(1.0, 0.0, channel.STUCK_HIGH);
        run_case("rxd stuck high", 255, 1'b0);

        set_channel(1.3, 0.0, channel.INVERTED_PAYLOAD);
        run_case("inverted payload never arms", 255, 1'b0);

        set_channel(1.3, 0.0, channel.RANDOM_PAYLOAD);
        run_case("random payload never arms", 255, 1'b0);

        // Start by tm rising while pd is low
        set_channel(1.6, 0.0, channel.NORMAL);
        pd = 1'b1;
        tm = 1'b0;
        repeat (4) @(posedge clk);
        pd = 1'b0;
        repeat (10) @(posedge clk);
        tdata_errors = 0;
        #0.61 tm = 1'b1;
        wait_done();
        judge("start by tm rising with pd low", 0, 1'b1);

        // pd rising in mid-test resets the logic
        set_channel(1.1, 0.0, channel.NORMAL);
        pd = 1'b1;
        repeat (4) @(posedge clk);
        tdata_errors = 0;
        #0.2 pd = 1'b0;
        repeat (300) @(posedge clk);
        #0.3 pd = 1'b1;
        #0.4 check_reset("pd rising in mid-test");
        repeat (3) @(posedge clk);
        #0.1 check_reset("pd held high in mid-test");
        #0.2 pd = 1'b0;
        wait_done();
        judge("restart after pd rose in mid-test", 0, 1'b1);

        // tm falling in mid-test resets the logic too
        set_channel(2.0, 0.0, channel.NORMAL);
        pd = 1'b1;
        repeat (4) @(posedge clk);
        tdata_errors = 0;
        #0.3 pd = 1'b0;
        repeat (200) @(posedge clk);
        #0.45 tm = 1'b0;
        #0.4 check_reset("tm falling in mid-test");
        #2.0 tm = 1'b1;
        wait_done();
        judge("restart after tm fell in mid-test", 0, 1'b1);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
