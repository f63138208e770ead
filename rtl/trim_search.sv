module trim_search #(
    // 1 when the envelope correlation rises with the trim code
    parameter bit RISING = 1'b1
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [1:0]        paths,
    input  logic [20:0]       sample_count,
    input  logic [12:0]       settle_count,
    input  logic              sample_valid,
    input  logic signed [11:0] sample_i,
    input  logic signed [11:0] sample_q,
    input  logic              envelope,
    input  logic              load,
    input  logic [4:0]        load_i,
    input  logic [4:0]        load_q,
    output logic [4:0]        trim_i,
    output logic [4:0]        trim_q,
    output logic              busy,
    output logic              done
);

    localparam logic [4:0] MID = 5'd16;

    typedef enum logic [1:0] {IDLE, SETTLE, ACCUMULATE, DECIDE} state_t;

    state_t             state;
    logic [1:0]         active;
    logic [2:0]         index;
    logic [20:0]        remaining;
    logic signed [32:0] correlation_i, correlation_q;
    logic [4:0]         saved_i, saved_q;

    // envelope sign applied to each sample
    logic signed [32:0] wide_i, wide_q, term_i, term_q;

    assign wide_i = {{21{sample_i[11]}}, sample_i};
    assign wide_q = {{21{sample_q[11]}}, sample_q};
    assign term_i = envelope ? wide_i : -wide_i;
    assign term_q = envelope ? wide_q : -wide_q;

    // code before the search that a restart abandons
    logic [4:0] base_i, base_q;

    assign base_i = (busy && active[0]) ? saved_i : trim_i;
    assign base_q = (busy && active[1]) ? saved_q : trim_q;

    // keep or clear the trial bit, then set the next one
    function automatic logic [4:0] decide(input logic [4:0] code,
                                          input logic signed [32:0] correlation,
                                          input logic [2:0] bit_index);
        logic [4:0] result;
        logic too_high;
        result = code;
        too_high = RISING ? (correlation > 0) : (correlation < 0);
        if (too_high)
            result[bit_index] = 1'b0;
        if (bit_index != 3'd0)
            result[bit_index - 3'd1] = 1'b1;
        return result;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            active        <= 2'b00;
            index         <= 3'd0;
            remaining     <= '0;
            correlation_i <= '0;
            correlation_q <= '0;
            saved_i       <= MID;
            saved_q       <= MID;
            trim_i        <= MID;
            trim_q        <= MID;
            busy          <= 1'b0;
            done          <= 1'b0;
        end else if (load) begin
            state  <= IDLE;
            active <= 2'b00;
            trim_i <= load_i;
            trim_q <= load_q;
            busy   <= 1'b0;
            done   <= 1'b0;
        end else if (start) begin
            if (paths != 2'b00)
                state <= SETTLE;
            else
                state <= IDLE;
            active        <= paths;
            index         <= 3'd4;
            remaining     <= {8'd0, settle_count};
            correlation_i <= '0;
            correlation_q <= '0;
            saved_i       <= base_i;
            saved_q       <= base_q;
            trim_i        <= paths[0] ? 5'b10000 : base_i;
            trim_q        <= paths[1] ? 5'b10000 : base_q;
            busy          <= (paths != 2'b00);
            done          <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (remaining == '0) begin
                        state         <= ACCUMULATE;
                        remaining     <= sample_count;
                        correlation_i <= '0;
                        correlation_q <= '0;
                    end else if (sample_valid) begin
                        remaining <= remaining - 21'd1;
                    end
                end

                ACCUMULATE: begin
                    if (remaining == '0) begin
                        state <= DECIDE;
                    end else if (sample_valid) begin
                        remaining     <= remaining - 21'd1;
                        correlation_i <= correlation_i + term_i;
                        correlation_q <= correlation_q + term_q;
                    end
                end

                DECIDE: begin
                    if (active[0])
                        trim_i <= decide(trim_i, correlation_i, index);
                    if (active[1])
                        trim_q <= decide(trim_q, correlation_q, index);
                    if (index == 3'd0) begin
                        state  <= IDLE;
                        active <= 2'b00;
                        busy   <= 1'b0;
                        done   <= 1'b1;
                    end else begin
                        state     <= SETTLE;
                        index     <= index - 3'd1;
                        remaining <= {8'd0, settle_count};
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
