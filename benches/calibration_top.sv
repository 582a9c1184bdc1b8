module calibration_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       div16,
    input  logic [9:0] target,
    output logic [2:0] band,
    output logic       busy,
    output logic       done,
    output logic       error
);

    band_select dut (.*);

    // latched counts and search ends for benches/calibration.py, printed once the time step has settled
    always @(posedge dut.count_valid)
        $strobe("calibration window time_ps=%0t code=%0d count=%0d", $time, band, dut.measured);

    always @(negedge busy)
        $strobe("calibration end time_ps=%0t target=%0d band=%0d done=%0d error=%0d", $time, target, band, done, error);

endmodule
