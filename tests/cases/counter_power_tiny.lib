/* Made-up library with round numbers for the counter_power tests */
library (counter_power_tiny) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.0;
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.0, 1.0");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0, 1.0");
    index_2 ("0.0, 0.1");
  }
  cell (ff_a) {
    area : 10;
    cell_leakage_power : 1.0;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001;
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.002;
      internal_power () {
        when : "D";
        rise_power (passive_2) {
          values ("0.5, 0.5");
        }
        fall_power (passive_2) {
          values ("0.5, 0.5");
        }
      }
      internal_power () {
        rise_power (passive_2) {
          index_1 ("0.0, 1.0");
          values ("0.010, 0.110");
        }
        fall_power (passive_2) {
          index_1 ("0.0, 1.0");
          values ( \
            "0.020, 0.020" \
          );
        }
      }
    }
  }
  cell (icg_a) {
    area : 10;
    cell_leakage_power : 2.0;
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : "output";
      state_function : "CLK * int_GATE";
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          index_1 ("0.0, 1.0");
          index_2 ("0.0, 0.1");
          values ("0.004, 0.014", "0.004, 0.014");
        }
        fall_power (power_2x2) {
          index_1 ("0.0, 1.0");
          index_2 ("0.0, 0.1");
          values ("0.004, 0.004", "0.004, 0.004");
        }
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : "input";
      capacitance : 0.004;
      internal_power () {
        rise_power (passive_2) {
          index_1 ("0.0, 1.0");
          values ("0.005, 0.005");
        }
        fall_power (passive_2) {
          index_1 ("0.0, 1.0");
          values ("0.005, 0.005");
        }
      }
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : "input";
      capacitance : 0.002;
    }
  }
  cell (inv_a) {
    area : 2;
    cell_leakage_power : 0.5;
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.0, 1.0");
          index_2 ("0.0, 0.1");
          values ("0.001, 0.001", "0.001, 0.001");
        }
        fall_power (power_2x2) {
          index_1 ("0.0, 1.0");
          index_2 ("0.0, 0.1");
          values ("0.001, 0.001", "0.001, 0.001");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.001;
    }
  }
  cell (nand_a) {
    area : 3;
    cell_leakage_power : 0.25;
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.001;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.001;
    }
  }
}
