`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       div16 = 1'b0;
    logic       vco_running = 1'b1;
    logic [9:0] target = 10'd488;
    logic [2:0] band;
    logic       busy;
    logic       done;
    logic       error;

    int unknown_outputs = 0;
    int samples = 0;

    band_select dut (.*);

    always #12.5 clk = !clk;

    // about 2.42 GHz over 16
    always #3.3 div16 = vco_running ? !div16 : 1'b0;

    task automatic sample(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            samples++;
            unknown_outputs += int'($isunknown(band)) + int'($isunknown(busy)) + int'($isunknown(done)) + int'($isunknown(error));
        end
    endtask

    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    initial begin
        // power-up reset, released off the clock edge
        #7.1 rst_n = 1'b0;
        #1 sample(4);
        #3.7 rst_n = 1'b1;
        sample(8);
        pulse_start;
        sample(8192 + 600);

        // reset in mid-search
        #9.4 rst_n = 1'b0;
        #2 sample(3);
        #5.2 rst_n = 1'b1;
        sample(64);

        // search with a dead VCO, which ends in error
        vco_running = 1'b0;
        sample(8192);
        pulse_start;
        sample(400);

        // reset with the VCO dead
        #11.3 rst_n = 1'b0;
        #2 sample(3);
        #6.6 rst_n = 1'b1;
        sample(64);

        $display("reset test: %0d samples of four outputs", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
