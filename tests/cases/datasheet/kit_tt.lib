/* kit_tt.lib: kit cells at tt with tables linear in slew and load */
library (kit_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_leakage_power : 110.317;
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kit_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.029000, 0.425000", \
            "0.274000, 0.670000" \
          );
        }
        rise_transition (kit_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.030000, 0.030000", \
            "0.030000, 0.030000" \
          );
        }
        cell_fall (kit_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.038000, 0.335000", \
            "0.283000, 0.580000" \
          );
        }
        fall_transition (kit_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.030000, 0.030000", \
            "0.030000, 0.030000" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kit_power_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.005000, 0.005000", \
            "0.005000, 0.005000" \
          );
        }
        fall_power (kit_power_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.005000, 0.005000", \
            "0.005000, 0.005000" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00226339;
    }
  }
  cell (sg13g2_and2_1) {
    area : 9.072;
    cell_leakage_power : 138.0;
    pin (X) {
      direction : "output";
      function : "(A*B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kit_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.029000, 0.425000", \
            "0.274000, 0.670000" \
          );
        }
        rise_transition (kit_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.030000, 0.030000", \
            "0.030000, 0.030000" \
          );
        }
        cell_fall (kit_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.038000, 0.335000", \
            "0.283000, 0.580000" \
          );
        }
        fall_transition (kit_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.030000, 0.030000", \
            "0.030000, 0.030000" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kit_power_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.005000, 0.005000", \
            "0.005000, 0.005000" \
          );
        }
        fall_power (kit_power_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.005000, 0.005000", \
            "0.005000, 0.005000" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kit_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.029000, 0.425000", \
            "0.274000, 0.670000" \
          );
        }
        rise_transition (kit_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.030000, 0.030000", \
            "0.030000, 0.030000" \
          );
        }
        cell_fall (kit_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.038000, 0.335000", \
            "0.283000, 0.580000" \
          );
        }
        fall_transition (kit_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.030000, 0.030000", \
            "0.030000, 0.030000" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kit_power_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.005000, 0.005000", \
            "0.005000, 0.005000" \
          );
        }
        fall_power (kit_power_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ( \
            "0.005000, 0.005000", \
            "0.005000, 0.005000" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00254;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00254;
    }
  }
}
