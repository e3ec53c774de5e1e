`timescale 1ns / 1ps

module logic_tb;

    localparam logic [64:0] INVERTED = 65'h1_1111_1111_1111_1110;

    logic        clk = 1'b0;
    logic        trim;
    logic [9:0]  code = 10'd0;
    logic [64:0] fuse = 65'd0;
    logic        cmp = 1'b0;
    logic [20:0] steer;
    logic [64:0] trim_bits;
    logic        sense_en;
    logic [64:0] trim_word;
    logic        done;
    logic        trim_err;

    kautrim_ctrl dut (.*);

    always #500 clk = ~clk;

    // analog part, in units of the typical unit current
    real target;
    real offset;
    real noise;
    real gain_ratio;
    real cell_error [15];
    int  seed;

    function automatic real cell_current(input int gain, input int index, input int trial);
        return gain_ratio ** (gain - 16) * (64.0 + cell_error[index] + (trial - 8) / 8.0);
    endfunction

    function automatic int under_test();
        under_test = 0;
        for (int k = 0; k < 15; k++) begin
            if (!steer[k]) under_test = k;
        end
    endfunction

    // the comparator decides on the falling edge and its latch holds until the next decision
    always @(negedge clk) begin
        if (sense_en === 1'b1) begin
            int tested;
            real sample;
            tested = under_test();
            sample = 0.0;
            if (noise > 0.0) sample = noise * $dist_normal(seed, 0, 1000) / 1000.0;
            cmp <= cell_current(trim_bits[4:0], tested, trim_bits[5 + 4 * tested +: 4]) + offset + sample > target;
        end
    end

    // unknown outputs, counted bit by bit once the first reset has run
    logic checking = 1'b0;
    int   unknown = 0;

    function automatic int unknown_bits();
        logic [217:0] outputs;
        outputs = {steer, trim_bits, sense_en, trim_word, done, trim_err};
        unknown_bits = 0;
        foreach (outputs[k]) begin
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_bits++;
        end
    endfunction

    always @(clk) begin
        #1 if (checking) unknown += unknown_bits();
    end

    // normal mode: fuse word decoded, thermometer steering, no trim outputs
    function automatic logic normal_mode();
        logic [20:0] decoded;
        for (int k = 0; k < 15; k++) decoded[k] = code[9:6] > 4'(k);
        decoded[20:15] = code[5:0];
        normal_mode = steer === decoded && trim_bits === (fuse ^ INVERTED) && sense_en === 1'b0
            && done === 1'b0 && trim_err === 1'b0;
    endfunction

    // one run: power-up, the reset, a trim with an optional drop, then the word through FUSE
    int   power_state;
    int   rise_phase;
    int   drop_state;
    int   drop_clock;
    int   drop_phase;
    int   clocks;
    int   done_clock;
    int   in_state;
    int   bad_normal;
    logic dropped;

    task automatic raise_after_reset(input int phase);
        repeat (2) @(posedge clk);
        #(phase) trim = 1'b1;
        clocks = 0;
    endtask

    initial begin
        if (!$value$plusargs("target=%f", target)) target = 64.0;
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        if (!$value$plusargs("noise=%f", noise)) noise = 0.0;
        if (!$value$plusargs("gain_ratio=%f", gain_ratio)) gain_ratio = 1.0155;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        for (int k = 0; k < 15; k++) begin
            real value;
            if (!$value$plusargs($sformatf("error%0d=%%f", k), value)) value = 0.0;
            cell_error[k] = value;
        end
        if (!$value$plusargs("power_state=%d", power_state)) power_state = -1;
        if (!$value$plusargs("rise_phase=%d", rise_phase)) rise_phase = 250;
        if (!$value$plusargs("drop_state=%d", drop_state)) drop_state = -1;
        if (!$value$plusargs("drop_clock=%d", drop_clock)) drop_clock = 0;
        if (!$value$plusargs("drop_phase=%d", drop_phase)) drop_phase = 250;

        // power-up with the flops anywhere, then TRIM comes up low
        if (power_state >= 0) begin
            dut.state = 3'(power_state);
            dut.release_sync = 2'b11;
            dut.count = 3'($urandom(seed));
            dut.bit_index = 3'($urandom);
            dut.cell_index = 4'($urandom);
            dut.word = {$urandom, $urandom, $urandom};
            dut.error = 1'($urandom);
        end

        // the forced state read back before the reset clears it
        #0.5 $display("state_before_reset %0d", dut.state);
        #0.5 trim = 1'b0;
        #1 checking = 1'b1;
        bad_normal = 0;
        if (!normal_mode()) bad_normal++;

        // blank and all-ones fuse words in normal mode
        fuse = '0;
        #1 if (!normal_mode()) bad_normal++;
        fuse = '1;
        code = 10'd1023;
        #1 if (!normal_mode()) bad_normal++;
        fuse = '0;
        code = 10'd0;

        raise_after_reset(rise_phase);
        dropped = 1'b0;
        in_state = 0;
        done_clock = 0;
        while (clocks < 300 && (done_clock == 0 || (drop_state >= 0 && !dropped))) begin
            @(posedge clk);
            clocks++;
            #2;

            // TRIM dropped inside a state, held low two clocks, raised again
            if (!dropped && drop_state >= 0 && dut.state == 3'(drop_state)) begin
                if (in_state == drop_clock) begin
                    #(drop_phase - 2) trim = 1'b0;
                    #1 if (!normal_mode()) bad_normal++;
                    dropped = 1'b1;
                    done_clock = 0;
                    raise_after_reset(rise_phase);
                    continue;
                end
                in_state++;
            end
            if (done === 1'b1 && done_clock == 0) done_clock = clocks;
        end

        $display("done_clock %0d", done_clock);
        $display("trim_err %0d", trim_err);
        $display("word %017h", trim_word);
        $display("gain %0d", trim_word[4:0] ^ 5'h10);
        for (int k = 0; k < 15; k++) begin
            $display("cell%0d %0d", k, trim_word[5 + 4 * k +: 4] ^ 4'h8);
        end
        $display("dropped %0d", dropped);

        // the word through FUSE in normal mode
        fuse = trim_word;
        @(posedge clk);
        #250 trim = 1'b0;
        #1 if (!normal_mode()) bad_normal++;
        repeat (2) @(posedge clk);

        $display("bad_normal %0d", bad_normal);
        $display("unknown %0d", unknown);
        $finish;
    end

endmodule
