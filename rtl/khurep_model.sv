// Real-number model of the Khurep 64x4 SRAM macro, timed by its block figures.
`timescale 1ns / 1ps

module khurep_model #(
    parameter string PARAMETERS_FILE = "",      // figure file, overridden by +model_parameters=FILE

    // Typical corner (tt, 1.20 V, 25 C), the figure file of the model bench on the extracted
    // core: signoff sim signoff/khurep.toml model --corner typ, commit d66b83b
    parameter real DECODE_PS = 836.251,         // CLK pin to the selected wordline
    parameter real REPLICA_TM0_PS = 497.229,    // replica wordline to RBL trip
    parameter real REPLICA_TM1_PS = 390.516,
    parameter real REPLICA_TM2_PS = 277.571,
    parameter real REPLICA_TM3_PS = 170.408,
    parameter real SAE_DRIVER_PS = 168.214,     // RBL trip to SAE
    parameter real SENSE_PS = 130.372,          // SAE to the amplifier output
    parameter real OUTPUT_RISE_PS = 157.513,    // amplifier output to Q, read of 1
    parameter real OUTPUT_FALL_PS = 149.332,    // amplifier output to Q, read of 0
    parameter real BITLINE_SLOPE_MV_PER_PS = 0.816443,
    parameter real SENSE_OFFSET_MV = -0.292969  // flip point of rd - rdb
) (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q,
    input  logic [1:0] TM,
    input  logic       BIST_EN,
    input  logic       BIST_CE,
    input  logic       BIST_WE,
    input  logic [5:0] BIST_A,
    input  logic [3:0] BIST_D
);

    logic [3:0] memory [0:63];

    real decode_ps = DECODE_PS;
    real replica_ps [0:3];
    real sae_driver_ps = SAE_DRIVER_PS;
    real sense_ps = SENSE_PS;
    real output_rise_ps = OUTPUT_RISE_PS;
    real output_fall_ps = OUTPUT_FALL_PS;
    real slope_mv_per_ps = BITLINE_SLOPE_MV_PER_PS;
    real offset_mv = SENSE_OFFSET_MV;

    // LAST READ
    real last_access_ps;
    real last_differential_mv;
    int  sense_failures = 0;

    // FIGURE FILE
    // Names are read into a packed vector, because Icarus compares a string filled by $fscanf
    // at zero width.
    task automatic load_figures(input string path);
        int file;
        int count;
        int taken;
        logic [8*40:1] name;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "khurep_model: cannot open figure file %s", path);
        taken = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2) begin
                taken++;
                if (name == "decode_ps") decode_ps = value;
                else if (name == "replica_tm0_ps") replica_ps[0] = value;
                else if (name == "replica_tm1_ps") replica_ps[1] = value;
                else if (name == "replica_tm2_ps") replica_ps[2] = value;
                else if (name == "replica_tm3_ps") replica_ps[3] = value;
                else if (name == "sae_driver_ps") sae_driver_ps = value;
                else if (name == "sense_ps") sense_ps = value;
                else if (name == "output_rise_ps") output_rise_ps = value;
                else if (name == "output_fall_ps") output_fall_ps = value;
                else if (name == "bitline_slope_mv_per_ps") slope_mv_per_ps = value;
                else if (name == "sense_offset_mv") offset_mv = value;
                else $fatal(1, "khurep_model: unknown figure %0s in %s", name, path);
            end else if (count != -1) begin
                $fatal(1, "khurep_model: unreadable line in %s", path);
            end
        end
        $fclose(file);
        if (taken != 11) $fatal(1, "khurep_model: %s holds %0d figures, 11 expected", path, taken);
    endtask

    initial begin
        string path;

        replica_ps[0] = REPLICA_TM0_PS;
        replica_ps[1] = REPLICA_TM1_PS;
        replica_ps[2] = REPLICA_TM2_PS;
        replica_ps[3] = REPLICA_TM3_PS;
        path = PARAMETERS_FILE;
        void'($value$plusargs("model_parameters=%s", path));
        if (path != "") load_figures(path);
    end

    // BIST INPUT MUX AND INPUT FLIP-FLOPS
    // The flip-flops take the mux outputs at the CLK rise, and each access runs on its own
    // copy of them, so the next edge may come before Q does.
    real fall_ns = -1.0;

    always @(negedge CLK) fall_ns = $realtime;

    always @(posedge CLK) begin
        logic       ce_q, we_q;
        logic [5:0] a_q;
        logic [3:0] d_q;

        ce_q = BIST_EN ? BIST_CE : CE;
        we_q = BIST_EN ? BIST_WE : WE;
        a_q  = BIST_EN ? BIST_A  : A;
        d_q  = BIST_EN ? BIST_D  : D;
        if (ce_q === 1'b1 && we_q === 1'b1)
            fork write_word(a_q, d_q, $realtime); join_none
        else if (ce_q === 1'b1 && we_q === 1'b0)
            fork read_word(a_q, TM, $realtime); join_none
        else if (ce_q !== 1'b0)
            fork unknown_access(a_q); join_none
    end

    // WRITE
    // The cell flips once the wordline is up. A CLK fall before that ends the wordline first.
    task automatic write_word(input logic [5:0] address, input logic [3:0] data, input real edge_ns);
        #(decode_ps / 1000.0);
        if (fall_ns > edge_ns) return;
        if ($isunknown(address))
            for (int word = 0; word < 64; word++) memory[word] = 'x;
        else
            memory[address] = data;
    endtask

    task automatic unknown_access(input logic [5:0] address);
        #(decode_ps / 1000.0);
        if ($isunknown(address))
            for (int word = 0; word < 64; word++) memory[word] = 'x;
        else
            memory[address] = 'x;
        Q = 'x;
    endtask

    // READ
    // The differential grows from the wordline rise until SAE, and the amplifier decides on
    // it less its offset. Below the offset a bit that holds the value the offset works against
    // comes back inverted, because the latch always resolves to a rail. An input exactly at the
    // offset, or a cell that holds X, gives X.
    task automatic read_word(input logic [5:0] address, input logic [1:0] tm, input real edge_ns);
        real enable_ps;
        real differential_mv;
        logic [3:0] stored;
        logic [3:0] sensed;
        real bit_ps;

        if ($isunknown(tm)) begin
            #(decode_ps / 1000.0);
            Q = 'x;
            return;
        end
        enable_ps = replica_ps[tm] + sae_driver_ps;
        #((decode_ps + enable_ps) / 1000.0);

        // A CLK fall before the enable ends the wordline, so SAE never fires and Q holds.
        if (fall_ns > edge_ns) return;

        stored = $isunknown(address) ? 4'bxxxx : memory[address];
        differential_mv = slope_mv_per_ps * enable_ps;
        last_differential_mv = differential_mv;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            real signed_mv;
            if ($isunknown(stored[bit_index])) begin
                sensed[bit_index] = 1'bx;
            end else begin
                signed_mv = stored[bit_index] == 1'b1 ? differential_mv : -differential_mv;
                sensed[bit_index] = signed_mv == offset_mv ? 1'bx : signed_mv > offset_mv;
            end
        end
        if (differential_mv <= (offset_mv < 0.0 ? -offset_mv : offset_mv))
            sense_failures++;

        #(sense_ps / 1000.0);
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            bit_ps = sensed[bit_index] === 1'b1 ? output_rise_ps : output_fall_ps;
            Q[bit_index] <= #(bit_ps / 1000.0) sensed[bit_index];
        end
        last_access_ps = decode_ps + enable_ps + sense_ps
                         + (output_rise_ps > output_fall_ps ? output_rise_ps : output_fall_ps);
    endtask

endmodule
