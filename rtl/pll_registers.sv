// Register block: control, N, status, modes and the band and pump tables.
module pll_registers
  import pll_controller_pkg::*;
(
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       reg_write,
  input  logic [5:0]                 reg_address,
  input  logic [7:0]                 reg_write_data,
  output logic [7:0]                 reg_read_data,
  input  logic [7:0]                 status,             // from the sequencer, bits 0 to 2 and 4 to 7
  input  logic                       store,              // search result into the band table
  input  logic [3:0]                 store_index,
  input  logic [5:0]                 store_band,
  output logic                       enable,
  output logic [1:0]                 post,               // post-divider ratio code
  output logic                       bypass,
  output logic                       hold_enable,        // hold the output while locked is low
  output logic                       power_down,
  output logic [3:0]                 divisor_index,      // N - 16
  output logic                       divisor_request,    // one cycle, accepted write of N
  output logic                       calibrate_request,  // one cycle
  output logic                       refused,
  output logic [DIVISOR_COUNT*7-1:0] band_table,         // valid and code for each N
  output logic [DIVISOR_COUNT*6-1:0] pump_table
);

  localparam logic [5:0] CONTROL = 6'h00;
  localparam logic [5:0] DIVISOR = 6'h01;
  localparam logic [5:0] STATUS = 6'h02;
  localparam logic [5:0] MODE = 6'h03;
  localparam logic [1:0] BAND_PAGE = 2'b01;  // 0x10 to 0x18
  localparam logic [1:0] PUMP_PAGE = 2'b10;  // 0x20 to 0x28

  logic [4:0] divisor;
  logic [6:0] bands [DIVISOR_COUNT];
  logic [5:0] pumps [DIVISOR_COUNT];
  logic [3:0] entry;
  logic       entry_valid;
  logic [4:0] written_divisor;
  logic       divisor_good;

  assign entry           = reg_address[3:0];
  assign entry_valid     = entry < 4'(DIVISOR_COUNT);
  assign written_divisor = reg_write_data[4:0];
  assign divisor_good    = reg_write_data[7:5] == 3'b000 && written_divisor >= 5'(DIVISOR_LOW)
                           && written_divisor <= 5'(DIVISOR_HIGH);
  assign divisor_index   = 4'(divisor - 5'(DIVISOR_LOW));

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable            <= 1'b1;
      post              <= 2'b00;
      bypass            <= 1'b0;
      hold_enable       <= 1'b1;
      power_down        <= 1'b0;
      divisor           <= 5'(DEFAULT_DIVISOR);
      divisor_request   <= 1'b0;
      calibrate_request <= 1'b0;
      refused           <= 1'b0;
      for (int index = 0; index < DIVISOR_COUNT; index++) begin
        bands[index] <= {1'b0, 6'(RESET_BAND)};
        pumps[index] <= pump_default(4'(index));
      end
    end else begin
      divisor_request   <= 1'b0;
      calibrate_request <= 1'b0;
      if (store)
        bands[store_index] <= {1'b1, store_band};
      if (reg_write) begin
        if (reg_address == CONTROL) begin
          enable            <= reg_write_data[0];
          calibrate_request <= reg_write_data[1];
        end else if (reg_address == MODE) begin
          post        <= reg_write_data[1:0];
          bypass      <= reg_write_data[2];
          hold_enable <= reg_write_data[3];
          power_down  <= reg_write_data[4];
        end else if (reg_address == DIVISOR) begin
          // a refused N changes nothing but the flag
          if (divisor_good) begin
            divisor         <= written_divisor;
            divisor_request <= 1'b1;
            refused         <= 1'b0;
          end else begin
            refused <= 1'b1;
          end
        end else if (reg_address[5:4] == BAND_PAGE && entry_valid) begin
          bands[entry] <= {reg_write_data[7], reg_write_data[5:0]};
        end else if (reg_address[5:4] == PUMP_PAGE && entry_valid) begin
          pumps[entry] <= reg_write_data[5:0];
        end
      end
    end
  end

  // READS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_read_data <= '0;
    end else if (reg_address == CONTROL) begin
      reg_read_data <= {6'b0, status[4], enable};
    end else if (reg_address == DIVISOR) begin
      reg_read_data <= {3'b0, divisor};
    end else if (reg_address == STATUS) begin
      reg_read_data <= {status[7:4], refused, status[2:0]};
    end else if (reg_address == MODE) begin
      reg_read_data <= {3'b0, power_down, hold_enable, bypass, post};
    end else if (reg_address[5:4] == BAND_PAGE && entry_valid) begin
      reg_read_data <= {bands[entry][6], 1'b0, bands[entry][5:0]};
    end else if (reg_address[5:4] == PUMP_PAGE && entry_valid) begin
      reg_read_data <= {2'b0, pumps[entry]};
    end else begin
      reg_read_data <= '0;
    end
  end

  always_comb begin
    for (int index = 0; index < DIVISOR_COUNT; index++) begin
      band_table[index*7 +: 7] = bands[index];
      pump_table[index*6 +: 6] = pumps[index];
    end
  end

endmodule
