`timescale 1ns / 1ps

module ustab4_model_tb #(
    parameter int CHANNELS = 1
);

    localparam real PERIOD_NS = 5000.0;
    localparam real GRID_NS   = PERIOD_NS / 8.0;
    localparam real TWO_PI    = 6.283185307179586;

    logic       clk;
    logic [4:0] hits_needed;
    real        threshold, record_from_ns;
    integer     cycles, records;
    reg [8*256-1:0] records_path;

    initial begin
        if (!$value$plusargs("records=%s", records_path))
            $fatal(1, "ustab4_model_tb: no +records=FILE");
        if (!$value$plusargs("cycles=%d", cycles))
            $fatal(1, "ustab4_model_tb: no +cycles=N");
        if (!$value$plusargs("hits_needed=%d", hits_needed))
            $fatal(1, "ustab4_model_tb: no +hits_needed=N");
        if (!$value$plusargs("threshold=%f", threshold))
            $fatal(1, "ustab4_model_tb: no +threshold=V");
        if (!$value$plusargs("record_from=%f", record_from_ns))
            $fatal(1, "ustab4_model_tb: no +record_from=NS");
        records = $fopen(records_path, "w");
        if (records == 0)
            $fatal(1, "ustab4_model_tb: can't write %0s", records_path);
    end

    // clk high from 0, so ph1 runs in the first half of every period
    initial begin
        clk = 1'b1;
        forever #(PERIOD_NS / 2.0) clk = ~clk;
    end

    initial begin
        #(cycles * PERIOD_NS);
        $fclose(records);
        $finish;
    end

    // one model a channel, each with its own row of the stimulus file:
    // reset_ns tone_start_ns tone_stop_ns tone_hz tone_v kick_start_ns kick_stop_ns kick_v
    for (genvar channel = 0; channel < CHANNELS; channel++) begin : channels
        logic   rst_n, hit, detect;
        real    vin, v1_first, mid, v1, out;
        real    reset_ns, tone_start_ns, tone_stop_ns, tone_hz, tone_v, kick_start_ns, kick_stop_ns, kick_v;
        integer file, status, row, tick;
        reg [8*256-1:0] path;

        ustab4_model #(.STEP_NS(GRID_NS)) dut (
            .clk(clk),
            .rst_n(rst_n),
            .vin(vin),
            .vth(threshold),
            .hits_needed(hits_needed),
            .v1_first(v1_first),
            .mid(mid),
            .v1(v1),
            .out(out),
            .hit(hit),
            .detect(detect)
        );

        function automatic real level(input real time_ns);
            level = 0.0;
            if (time_ns >= tone_start_ns && time_ns < tone_stop_ns)
                level = tone_v * $sin(TWO_PI * tone_hz * (time_ns - tone_start_ns) * 1e-9);
            if (time_ns >= kick_start_ns && time_ns < kick_stop_ns)
                level = level + kick_v;
        endfunction

        initial begin
            if (!$value$plusargs("stimulus=%s", path))
                $fatal(1, "ustab4_model_tb: no +stimulus=FILE");
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "ustab4_model_tb: can't open %0s", path);
            for (row = 0; row <= channel; row++) begin
                status = $fscanf(file, "%f %f %f %f %f %f %f %f\n", reset_ns, tone_start_ns, tone_stop_ns,
                                 tone_hz, tone_v, kick_start_ns, kick_stop_ns, kick_v);
                if (status != 8)
                    $fatal(1, "ustab4_model_tb: row %0d of %0s is not eight numbers", row, path);
            end
            $fclose(file);

            rst_n = 1'b0;
            vin = level(0.0);
            fork
                #(reset_ns) rst_n = 1'b1;
                // vin for each grid instant is set 1 ns before it, so that the model reads it there
                begin
                    tick = 1;
                    #(GRID_NS - 1.0);
                    forever begin
                        vin = level(tick * GRID_NS);
                        tick = tick + 1;
                        #(GRID_NS);
                    end
                end
            join
        end

        // one line at every clk edge, after both sections have taken it (the second 1 ps late)
        always @(clk) begin
            #0.002;
            if ($realtime >= record_from_ns)
                $fdisplay(records, "%0d %0d %.3f %.9e %.9e %.9e %.9e %0d %0d", channel, clk, $realtime, v1_first, mid,
                          v1, out, hit, detect);
        end
    end

endmodule
