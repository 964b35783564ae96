// Transmit control for Betuwa

module tx_control #(
    parameter logic [2:0] RESET_CODE = 3'd5,
    parameter int HOLD_PERIODS = 1
) (
    input  logic       clk_sq,   // polarity of sq, i.e. clk_in inverted
    input  logic       rst_n,    // asynchronous, active low
    input  logic       tx_en,    // asynchronous firing enable
    input  logic [2:0] trim_in,  // asynchronous trim code request
    output logic       fire_n,   // to the core's enable NOR, active low
    output logic [2:0] trim      // trim code held for the core
);

    localparam int HOLD_WIDTH = HOLD_PERIODS > 0 ? $clog2(HOLD_PERIODS + 1) : 1;
    localparam logic [HOLD_WIDTH-1:0] HOLD_LOAD = HOLD_WIDTH'(HOLD_PERIODS);

    logic [1:0] reset_stages;
    logic       reset_sync_n;
    logic [1:0] enable_stages;
    logic [2:0] trim_meta;
    logic [2:0] trim_sample;
    logic [2:0] trim_previous;
    logic [HOLD_WIDTH-1:0] hold;
    logic       update;
    logic       request_held;

    // Release reset on clk_sq
    // Assertion reaches every other flop through reset_sync_n at once, so fire_n
    // rises and trim returns to RESET_CODE with no clock running.
    always_ff @(posedge clk_sq or negedge rst_n) begin
        if (!rst_n) reset_stages <= 2'b00;
        else        reset_stages <= {reset_stages[0], 1'b1};
    end
    assign reset_sync_n = reset_stages[1];

    // Synchronise the enable
    always_ff @(posedge clk_sq or negedge reset_sync_n) begin
        if (!reset_sync_n) enable_stages <= 2'b00;
        else               enable_stages <= {enable_stages[0], tx_en};
    end

    // Synchronise the trim request and keep the previous sample
    always_ff @(posedge clk_sq or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            trim_meta     <= RESET_CODE;
            trim_sample   <= RESET_CODE;
            trim_previous <= RESET_CODE;
        end else begin
            trim_meta     <= trim_in;
            trim_sample   <= trim_meta;
            trim_previous <= trim_sample;
        end
    end

    // Take a new code only while idle and only once two samples agree
    assign update = fire_n && (trim_sample == trim_previous) && (trim_sample != trim);

    // Hold the code and count the settling periods
    // Reset counts as a code change, so firing also waits after reset.
    always_ff @(posedge clk_sq or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            trim <= RESET_CODE;
            hold <= HOLD_LOAD;
        end else if (update) begin
            trim <= trim_sample;
            hold <= HOLD_LOAD;
        end else if (hold != '0) begin
            hold <= hold - 1'b1;
        end
    end

    // Start firing only on a held and settled code, then fire while enabled
    // A burst waits until the request has passed its synchroniser and is held,
    // so a code set together with tx_en, or at the release of reset, is the
    // one that fires. Once firing, a new request waits for the burst to end.
    assign request_held = (trim_sample == trim_previous) && (trim_sample == trim);

    always_ff @(posedge clk_sq or negedge reset_sync_n) begin
        if (!reset_sync_n) fire_n <= 1'b1;
        else               fire_n <= !(enable_stages[1] && hold == '0 && (!fire_n || request_held));
    end

endmodule
