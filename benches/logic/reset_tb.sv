`timescale 1ns / 1ps

module reset_tb;

    localparam int TRIALS = 40;
    localparam int DONE_EDGE = 52;
    localparam int REPORTED = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       win = 1'bx;
    logic [3:0] code;
    logic       track;
    logic       cmp_en;
    logic       sample;
    logic       done;

    holdtune_cal dut (
        .clk(clk), .rst_n(rst_n), .win(win), .code(code), .track(track), .cmp_en(cmp_en),
        .sample(sample), .done(done)
    );

    always #5 clk = ~clk;

    integer seed = 1207;
    integer win_seed = 611;

    int  trial = 0;
    int  unknown_outputs = 0;
    int  looks = 0;
    int  searches_done = 0;
    int  resets_before = 0;
    int  resets_during = 0;
    int  resets_after = 0;
    int  edges_since_release = 0;
    bit  watching = 1'b0;

    // win unknown half of the time, otherwise 0 or 1, in reset as well
    initial forever begin
        #(0.1 * $dist_uniform(win_seed, 3, 70));
        case ($dist_uniform(win_seed, 0, 3))
            0, 1: win = 1'bx;
            2: win = 1'b0;
            default: win = 1'b1;
        endcase
    end

    task automatic look(string moment);
        logic unknown [5];
        unknown = '{$isunknown(code), $isunknown(track), $isunknown(cmp_en), $isunknown(sample), $isunknown(done)};
        looks++;
        foreach (unknown[output_number]) begin
            if (unknown[output_number]) begin
                unknown_outputs++;
                if (unknown_outputs <= REPORTED)
                    $display("unknown output in trial %0d %s at %0t: code %b track %b cmp_en %b sample %b done %b",
                             trial, moment, $time, code, track, cmp_en, sample, done);
            end
        end
    endtask

    always @(posedge clk)
        if (watching) begin
            edges_since_release++;
            #0.5;
            look("after a rising edge");
        end

    always @(negedge clk)
        if (watching) begin
            #0.5;
            look("after a falling edge");
        end

    // assert and release at random points within the clock period
    task automatic reset_pulse();
        #(0.1 * $dist_uniform(seed, 1, 99));
        if (watching) begin
            if (edges_since_release < 3)
                resets_before++;
            else if (done === 1'b1)
                resets_after++;
            else
                resets_during++;
        end
        rst_n = 1'b0;
        watching = 1'b0;
        repeat ($dist_uniform(seed, 0, 4))
            @(posedge clk);
        #(0.1 * $dist_uniform(seed, 1, 99));
        rst_n = 1'b1;
        watching = 1'b1;
        edges_since_release = 0;
        #0.1;
        look("right after the release");
    endtask

    initial begin
        int stop;

        // a real falling edge on rst_n, so that the first reset clears the synchroniser's X
        #1 rst_n = 1'b0;

        for (trial = 0; trial < TRIALS; trial++) begin
            // reset at a random point: before the search, during it, or after done
            reset_pulse();
            case (trial % 3)
                0: stop = $dist_uniform(seed, 0, 2);
                1: stop = $dist_uniform(seed, 3, DONE_EDGE - 1);
                default: stop = $dist_uniform(seed, DONE_EDGE, DONE_EDGE + 8);
            endcase
            repeat (stop)
                @(posedge clk);

            // whole search after the next release
            reset_pulse();
            for (int edge_count = 0; edge_count < DONE_EDGE + 4 && done !== 1'b1; edge_count++)
                @(posedge clk);
            if (done === 1'b1)
                searches_done++;
            repeat ($dist_uniform(seed, 0, 8))
                @(posedge clk);
        end
        #1 watching = 1'b0;

        $display("trials %0d: resets before the search %0d, during it %0d, after done %0d", TRIALS, resets_before,
                 resets_during, resets_after);
        $display("whole searches ended with done %0d of %0d, output samples %0d", searches_done, TRIALS, looks * 5);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
