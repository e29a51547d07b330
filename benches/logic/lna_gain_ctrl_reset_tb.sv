// Gain-step controller reset test

`timescale 1ns / 1ps

module lna_gain_ctrl_reset_tb;

    localparam real PERIOD = 5.0;

    logic clk = 1'b0;
    logic running = 1'b0;
    logic rst_n;
    logic gain_req;
    logic gain_low, gain_ready;

    lna_gain_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .gain_req(gain_req),
        .gain_low(gain_low),
        .gain_ready(gain_ready)
    );

    `ifdef DWELL
    defparam dut.DWELL = `DWELL;
    `endif
    `ifdef SETTLE
    defparam dut.SETTLE = `SETTLE;
    `endif

    int samples = 0, unknown = 0;
    int dwell, settle;

    // run the clock only while running is set
    always begin
        #(PERIOD / 2);
        if (running)
            clk = ~clk;
        else
            clk = 1'b0;
    end

    // count unknown and high-impedance bits on every output
    task automatic sample(input string phase);
        logic [1:0] outputs;
        int found;
        outputs = {gain_low, gain_ready};
        found = 0;
        foreach (outputs[bit_index])
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                found++;
        samples++;
        unknown += found;
        if (found > 0)
            $display("unknown at %0t ps, %s: gain_low %b gain_ready %b", $realtime, phase, gain_low, gain_ready);
    endtask

    // sample just after each of the next rising edges
    task automatic sample_cycles(input string phase, input int count);
        repeat (count) begin
            @(posedge clk);
            #1;
            sample(phase);
        end
    endtask

    initial begin
        dwell = dut.DWELL;
        settle = dut.SETTLE;

        // assert reset with no clock and an undefined request
        gain_req = 1'bx;
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #1 sample("reset asserted, no clock");

        // run the clock in reset, then settle the request
        running = 1'b1;
        sample_cycles("reset held, clock running", 3);
        gain_req = 1'b1;
        sample_cycles("reset held, request raised", 2);

        // release reset and follow every cycle through the dwell and settle
        #1.1 rst_n = 1'b1;
        #0.5 sample("reset released");
        sample_cycles("after release", 2 + dwell + settle + 4);

        // drop the request and follow the change back
        gain_req = 1'b0;
        sample_cycles("request dropped", 2 + dwell + settle + 4);

        // assert reset during a change, then release it
        gain_req = 1'b1;
        sample_cycles("request raised", 3);
        rst_n = 1'b0;
        #0.2 sample("reset asserted during a change");
        sample_cycles("reset held", 2);
        rst_n = 1'b1;
        sample_cycles("after second release", 2 + dwell + settle + 4);

        // stop the clock, then assert reset without it
        running = 1'b0;
        #(PERIOD * 2);
        rst_n = 1'b0;
        #1 sample("reset asserted, clock stopped");
        rst_n = 1'b1;
        #(PERIOD * 2) sample("reset released, clock stopped");
        running = 1'b1;
        sample_cycles("clock restarted", 2 + settle + 2);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
