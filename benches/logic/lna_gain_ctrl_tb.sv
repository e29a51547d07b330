// Gain-step controller testbench

`timescale 1ns / 1ps

module lna_gain_ctrl_tb;

    localparam real PERIOD = 5.0;
    localparam int SHOWN = 20;
    localparam int LIMIT = 20000;

    logic clk = 1'b0;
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

    int dwell, settle;
    int checks = 0, failures = 0, cycles = 0;
    string phase = "start";

    // Model of the gain states. release_edges counts the edges since rst_n rose,
    // and the state starts at the second, when the controller leaves reset.
    int release_edges;
    logic model_meta, model_sync;
    logic model_low, model_ready;
    int held;

    // Observed state, for the rules that hold whatever the model says
    logic last_low;
    int since_change;

    always #(PERIOD / 2) clk = ~clk;

    task automatic miss(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("miss at %0t ps in %s: %s", $realtime, phase, what);
    endtask

    task automatic model_reset();
        release_edges = 0;
        model_meta = 1'b0;
        model_sync = 1'b0;
        model_low = 1'b0;
        model_ready = 1'b0;
        held = 0;
    endtask

    // step the model at every rising edge
    always @(posedge clk) begin
        cycles++;
        if (!rst_n) begin
            model_reset();
        end else if (release_edges < 2) begin
            release_edges++;
        end else begin
            held++;
            if (model_sync != model_low && held >= dwell) begin
                model_low = model_sync;
                model_ready = 1'b0;
                held = 0;
            end else if (held >= settle) begin
                model_ready = 1'b1;
            end
            model_sync = model_meta;
            model_meta = gain_req;
        end
    end

    // reset the model at once when reset asserts
    always @(negedge rst_n) model_reset();

    task automatic compare();
        checks++;
        if (gain_low !== model_low)
            miss($sformatf("gain_low is %b, model %b", gain_low, model_low));
        if (gain_ready !== model_ready)
            miss($sformatf("gain_ready is %b, model %b", gain_ready, model_ready));
    endtask

    // compare in the middle of every cycle and check the rules
    always @(negedge clk) begin
        compare();
        if (rst_n && gain_low !== last_low) begin
            if (since_change < dwell)
                miss($sformatf("gain_low changed after %0d cycles, dwell %0d", since_change, dwell));
            if (gain_ready !== 1'b0)
                miss("gain_ready did not fall with gain_low");
            since_change = 0;
        end
        since_change++;
        last_low = gain_low;
        if (cycles > LIMIT) begin
            miss($sformatf("bench stopped after %0d cycles", cycles));
            report();
        end
    end

    // keep the observed state in step with reset
    always @(negedge rst_n) begin
        since_change = 0;
        last_low = 1'b0;
    end

    // wait for rising edges, then move off the edge
    task automatic cycle(input int count, input real offset = 1.3);
        repeat (count) @(posedge clk);
        #(offset);
    endtask

    task automatic report();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    task automatic start_phase(input string name);
        phase = name;
        $display("phase %s at %0t ps", name, $realtime);
    endtask

    task automatic assert_reset(input real length = PERIOD * 3);
        rst_n = 1'b0;
        #0.2;
        compare();
        #(length - 0.2);
        rst_n = 1'b1;
    endtask

    task automatic request(input logic value, input int hold);
        gain_req = value;
        cycle(hold);
    endtask

    integer seed = 20250117;
    int spacing;

    initial begin
        dwell = dut.DWELL;
        settle = dut.SETTLE;
        $display("DWELL = %0d, SETTLE = %0d", dwell, settle);

        // power up in reset with no request
        start_phase("power-up reset");
        gain_req = 1'b0;
        rst_n = 1'b1;
        #1 assert_reset(PERIOD * 2.3);
        cycle(settle + dwell + 4);

        // request low gain once, then high gain once
        start_phase("single request to low gain");
        request(1'b1, dwell + settle + 6);
        start_phase("single request to high gain");
        request(1'b0, dwell + settle + 6);

        // request for one cycle only, which the dwell must stretch
        start_phase("one-cycle request");
        request(1'b1, 1);
        request(1'b0, dwell + settle + 6);

        // chatter faster than the dwell
        start_phase("chattering request");
        for (int toggle = 0; toggle < 8 * dwell + 8; toggle++)
            request(~gain_req, 1 + toggle % 2);
        request(1'b0, dwell + settle + 6);

        // hold a request through reset, then raise one during reset
        start_phase("request held through reset");
        request(1'b1, dwell + settle + 6);
        assert_reset(PERIOD * 4);
        cycle(dwell + settle + 6);
        start_phase("request raised during reset");
        request(1'b0, dwell + settle + 6);
        rst_n = 1'b0;
        cycle(1);
        gain_req = 1'b1;
        cycle(2);
        rst_n = 1'b1;
        cycle(dwell + settle + 6);

        // reset in the middle of a change, while gain_ready is low
        start_phase("reset during a change");
        request(1'b0, dwell + settle + 6);
        gain_req = 1'b1;
        cycle(3);
        assert_reset(PERIOD * 2);
        cycle(dwell + settle + 6);

        // release reset on either side of an edge
        start_phase("release near an edge");
        request(1'b0, dwell + settle + 6);
        rst_n = 1'b0;
        cycle(2, 4.6);
        rst_n = 1'b1;
        cycle(dwell + settle + 6, 0.3);
        rst_n = 1'b0;
        cycle(2, 0.4);
        rst_n = 1'b1;
        cycle(dwell + settle + 6);

        // request at random times, clear of the edges
        start_phase("random requests");
        for (int change = 0; change < 200; change++) begin
            spacing = $unsigned($random(seed)) % (2 * (dwell + settle) + 2);
            request($unsigned($random(seed)) % 2, 1 + spacing);
        end
        cycle(dwell + settle + 6);
        report();
    end

endmodule
