module band_select (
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

    localparam int BIAS_CYCLES = 8192;
    localparam int SETTLE_CYCLES = 8;
    localparam int WINDOW_CYCLES = 128;
    localparam int TIMEOUT_CYCLES = 32;

    typedef enum logic [2:0] {BIAS, IDLE, SETTLE, WINDOW, READ, DECIDE} state_t;

    function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    // reference reset synchroniser, asserted at once and released on clk so that no flop sees rst_n rise near an edge
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_n, reset_meta} <= 2'b00;
        else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // div16 reset synchroniser, released on div16 so that the counter's reset release is timed like any
    // other div16 path; with no div16 edges it stays in reset, and the toggle timeout reports the dead VCO
    logic div16_reset_meta, div16_reset_n;

    always_ff @(posedge div16 or negedge rst_n)
        if (!rst_n) {div16_reset_n, div16_reset_meta} <= 2'b00;
        else        {div16_reset_n, div16_reset_meta} <= {div16_reset_meta, 1'b1};

    // div16 domain
    logic       window_enable;
    logic       enable_meta, enable_sync, enable_last;
    logic [9:0] edge_count;
    logic       edge_toggle;

    always_ff @(posedge div16 or negedge div16_reset_n)
        if (!div16_reset_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            enable_last <= 1'b0;
            edge_count <= '0;
            edge_toggle <= 1'b0;
        end else begin
            // window enable synchroniser, two flops
            enable_meta <= window_enable;
            enable_sync <= enable_meta;
            enable_last <= enable_sync;

            if (enable_sync && !enable_last) edge_count <= 10'd1;
            else if (enable_sync && edge_count != '1) edge_count <= edge_count + 10'd1;

            // the window's close is the handshake request, and the toggle flips once per window after the last count
            // and holds until the next, so the 40 MHz side cannot alias it even with div16 at 160 MHz
            if (!enable_sync && enable_last) edge_toggle <= !edge_toggle;
        end

    // edge toggle synchroniser, two flops
    logic toggle_meta, toggle_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {toggle_sync, toggle_meta} <= 2'b00;
        else          {toggle_sync, toggle_meta} <= {toggle_meta, edge_toggle};

    // search
    state_t      state;
    logic [12:0] timer;
    logic [2:0]  step;
    logic [2:0]  code;
    logic [9:0]  measured;
    logic [9:0]  count_found;
    logic        toggle_seen;
    logic        start_last;
    logic [2:0]  next_code;

    wire start_edge = start && !start_last;

    // count latched, watched by the testbench
    wire count_valid = (state == DECIDE);

    assign next_code = (measured > target) ? band : code;

    // a search starts from idle, or when the bias wait ends with a start pending
    wire launch = (state == IDLE && start_edge) || (state == BIAS && timer == '0 && (busy || start_edge));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= BIAS;
            timer <= 13'(BIAS_CYCLES - 1);
            step <= '0;
            code <= '0;
            band <= '0;
            measured <= '0;
            count_found <= '0;
            window_enable <= 1'b0;
            toggle_seen <= 1'b0;
            start_last <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            error <= 1'b0;
        end else begin
            start_last <= start;
            if (timer != '0) timer <= timer - 13'd1;
            if (state != WINDOW && state != READ) toggle_seen <= toggle_sync;

            // a start is taken only while not busy, and one during the bias wait runs when the wait ends
            if (start_edge && !busy) begin
                busy <= 1'b1;
                done <= 1'b0;
                error <= 1'b0;
            end

            case (state)
                BIAS:
                    if (timer == '0 && !launch) state <= IDLE;

                IDLE: ;

                SETTLE:
                    if (timer == '0) begin
                        state <= WINDOW;
                        timer <= 13'(WINDOW_CYCLES - 1);
                        window_enable <= 1'b1;
                    end

                WINDOW:
                    if (timer == '0) begin
                        state <= READ;
                        timer <= 13'(TIMEOUT_CYCLES - 1);
                        window_enable <= 1'b0;
                    end

                // the count bus is stable once the toggle has arrived, and with no toggle by the timeout the VCO is
                // taken as dead and the search ends with error
                READ:
                    if (toggle_sync != toggle_seen) begin
                        state <= DECIDE;
                        measured <= edge_count;
                        toggle_seen <= toggle_sync;
                    end else if (timer == '0) begin
                        state <= IDLE;
                        busy <= 1'b0;
                        done <= 1'b1;
                        error <= 1'b1;
                    end

                DECIDE: begin
                    state <= SETTLE;
                    timer <= 13'(SETTLE_CYCLES - 1);
                    step <= step + 3'd1;
                    case (step)
                        3'd0, 3'd1: begin
                            code <= next_code;
                            band <= next_code | (3'b010 >> step);
                        end
                        3'd2: begin
                            code <= next_code;
                            band <= next_code;
                            if (next_code == 3'd7) begin
                                state <= IDLE;
                                busy <= 1'b0;
                                done <= 1'b1;
                            end
                        end
                        3'd3: begin
                            count_found <= measured;
                            band <= code + 3'd1;
                        end
                        default: begin
                            // nearer of the two, a tie keeps the code found
                            band <= (distance(count_found, target) <= distance(measured, target)) ? code : code + 3'd1;
                            state <= IDLE;
                            busy <= 1'b0;
                            done <= 1'b1;
                        end
                    endcase
                end

                default:
                    state <= BIAS;
            endcase

            if (launch) begin
                state <= SETTLE;
                timer <= 13'(SETTLE_CYCLES - 1);
                step <= '0;
                code <= '0;
                band <= 3'b100;
            end
        end

endmodule
