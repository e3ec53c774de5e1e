`timescale 1ns / 1ps

// behavioural trim target: the comparator answers 1 while the trial is above
// the target, so each search ends exactly on the target code
module ctrl_states_tb;

    logic        clk = 1'b0;
    logic        trim = 1'b0;
    logic [9:0]  code = 10'd0;
    logic [64:0] fuse = 65'd0;
    logic        cmp;
    logic [20:0] steer;
    logic [64:0] trim_bits;
    logic        sense_en;
    logic [64:0] trim_word;
    logic        done;
    logic        trim_err;

    logic [4:0]  gain_target;
    logic [3:0]  cell_target [15];
    int          stray;
    int          stray_at;
    int          clocks;
    int          done_clock;
    int          cell_under_test;

    kautrim_ctrl dut (.*);

    always #500 clk = ~clk;

    always_comb begin
        cell_under_test = 0;
        for (int k = 0; k < 15; k++) begin
            if (!steer[k]) cell_under_test = k;
        end
    end

    // the cell search runs with cell 0 back at its trial code, the gain search with cell 0 at 4
    assign cmp = dut.state == 3'd3
        ? trim_bits[5 + 4 * cell_under_test +: 4] > cell_target[cell_under_test]
        : trim_bits[4:0] > gain_target;

    initial begin
        if (!$value$plusargs("gain=%d", gain_target)) gain_target = 5'd16;
        for (int k = 0; k < 15; k++) begin
            int value;
            string name;
            name = $sformatf("cell%0d=%%d", k);
            if (!$value$plusargs(name, value)) value = 8;
            cell_target[k] = 4'(value);
        end
        if (!$value$plusargs("stray=%d", stray)) stray = 0;
        if (!$value$plusargs("stray_at=%d", stray_at)) stray_at = 30;

        // trim low for two clocks before it rises
        repeat (2) @(posedge clk);
        #250 trim = 1'b1;

        clocks = 0;
        done_clock = 0;
        while (clocks < 200 && done_clock == 0) begin
            @(posedge clk);
            clocks = clocks + 1;
            if (stray != 0 && clocks == stray_at) begin
                #1 dut.state = 3'(stray);
                $display("forced state %0d at clock %0d", stray, clocks);
                @(posedge clk);
                clocks = clocks + 1;
                #1 $display("state after one clock %0d done %0d", dut.state, done);
            end
            #1 if (done) done_clock = clocks;
        end

        $display("done_clock %0d", done_clock);
        $display("trim_err %0d", trim_err);
        $display("gain %0d", trim_word[4:0] ^ 5'h10);
        for (int k = 0; k < 15; k++) begin
            $display("cell%0d %0d", k, trim_word[5 + 4 * k +: 4] ^ 4'h8);
        end
        $finish;
    end

endmodule
