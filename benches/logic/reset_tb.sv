// Reset test: every output known once rst_n is low, whatever clk and pd do.
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 1000.0;
    localparam logic [3:0] LEVELS = 4'bzx10;  // read as a list: 0, 1, x, z

    // One sequencer for each pair of clk and pd levels, each from power-up.
    logic rst_n;
    logic [15:0] clk, pd;
    logic [3:0] outputs [16];
    int unknowns = 0;
    int samples = 0;

    for (genvar i = 0; i < 16; i++) begin : pair
        iritia_seq dut (
            .clk(clk[i]), .rst_n, .pd(pd[i]),
            .bias_on(outputs[i][3]), .hold(outputs[i][2]), .fast(outputs[i][1]), .ready(outputs[i][0])
        );
    end

    task automatic sample(input string when);
        for (int i = 0; i < 16; i++) begin
            samples++;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (outputs[i][bit_index] !== 1'b0 && outputs[i][bit_index] !== 1'b1) begin
                    unknowns++;
                    if (unknowns <= 20)
                        $display("UNKNOWN %s: clk %b pd %b outputs %b", when, clk[i], pd[i], outputs[i]);
                end
        end
    endtask

    integer seed = 4242;

    function automatic logic level(input int index);
        return LEVELS[index % 4];
    endfunction

    initial begin
        // power-up with rst_n unknown, then asserted with clk and pd held
        rst_n = 1'bx;
        for (int i = 0; i < 16; i++) begin
            clk[i] = level(i / 4);
            pd[i] = level(i);
        end
        #(PERIOD);
        rst_n = 1'b0;
        #1;
        sample("at reset");
        #(PERIOD);
        sample("held in reset");

        // clk and pd wander through every level while rst_n stays low
        repeat (64) begin
            for (int i = 0; i < 16; i++) begin
                clk[i] = level($unsigned($random(seed)));
                pd[i] = level($unsigned($random(seed)));
            end
            #(PERIOD / 4);
            sample("clk and pd wandering in reset");
        end

        // release with a running clock and a known pd, through a whole wake
        for (int i = 0; i < 16; i++) begin
            clk[i] = 1'b0;
            pd[i] = i % 2;
        end
        #(PERIOD / 2);
        rst_n = 1'b1;
        repeat (400) begin
            #(PERIOD / 2);
            clk = ~clk;
            #(PERIOD / 2);
            clk = ~clk;
            sample("running after reset");
        end

        if (samples == 0)
            unknowns++;
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
