/* Sample Liberty for the tests of the Liberty reader, the fit and the specify writer
   (tests/unit/test_liberty.cpp, tests/char/test_specify_command.py), written by hand in
   the form of the characteriser's lib/wc_CORNER.lib. Its delays are made up: wc_inv_2's
   come from d = tau (g h + p) with tau 10 ps, h = load / 0.002 pF, g 2 and p 1 on the rise
   and g 1 and p 2 on the fall, but for the rise at the held-out load 0.006 pF, which is
   77 ps where the line gives 70 ps. */
library (wc_sample_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions (tt) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : tt;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (wc_grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.002, 0.004, 0.006, 0.008");
  }
  power_lut_template (wc_energy) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.002, 0.004, 0.006, 0.008");
  }
  cell (wc_inv_2) {
    area : 2.5024;
    cell_leakage_power : 0.25;
    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }
    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }
    leakage_power () {
      when : "!A";
      value : 0.3;
    }
    leakage_power () {
      when : "A";
      value : 0.2;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (wc_grid) {
          values ("0.0240, 0.0400, 0.0616, 0.0720", \
                  "0.0300, 0.0500, 0.0770, 0.0900");
        }
        cell_fall (wc_grid) {
          values ("0.0240, 0.0320, 0.0400, 0.0480", \
                  "0.0300, 0.0400, 0.0500, 0.0600");
        }
        rise_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
        fall_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (wc_energy) {
          values ("0.001, 0.001, 0.001, 0.001", "0.002, 0.002, 0.002, 0.002");
        }
        fall_power (wc_energy) {
          values ("0.001, 0.001, 0.001, 0.001", "0.002, 0.002, 0.002, 0.002");
        }
      }
    }
  }
  cell (wc_xnor2_tg) {
    area : 8.3424;
    cell_leakage_power : 0.5;
    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }
    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }
    leakage_power () {
      when : "!A&!B";
      value : 0.4;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.5;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.6;
    }
    leakage_power () {
      when : "A&B";
      value : 0.5;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (wc_grid) {
          values ("0.0240, 0.0400, 0.0616, 0.0720", \
                  "0.0300, 0.0500, 0.0770, 0.0900");
        }
        cell_fall (wc_grid) {
          values ("0.0240, 0.0320, 0.0400, 0.0480", \
                  "0.0300, 0.0400, 0.0500, 0.0600");
        }
        rise_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
        fall_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (wc_grid) {
          values ("0.0256, 0.0384, 0.0560, 0.0760", \
                  "0.0320, 0.0480, 0.0700, 0.0950");
        }
        cell_fall (wc_grid) {
          values ("0.0224, 0.0336, 0.0416, 0.0464", \
                  "0.0280, 0.0420, 0.0520, 0.0580");
        }
        rise_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
        fall_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
        cell_fall (wc_grid) {
          values ("0.0200, 0.0280, 0.0360, 0.0440", \
                  "0.0250, 0.0350, 0.0450, 0.0550");
        }
        rise_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
        fall_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "!A";
        cell_rise (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
        cell_fall (wc_grid) {
          values ("0.0200, 0.0280, 0.0360, 0.0440", \
                  "0.0250, 0.0350, 0.0450, 0.0550");
        }
        rise_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
        fall_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
      }
    }
  }
  cell (wc_cmux_tg) {
    area : 5.0048;
    cell_leakage_power : 0.125;
    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }
    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }
    leakage_power () {
      when : "!A&!CI&!P&PB";
      value : 0.1;
    }
    leakage_power () {
      when : "A&CI&P&!PB";
      value : 0.15;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.002;
    }
    pin (P) {
      direction : input;
      capacitance : 0.001;
    }
    pin (PB) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "(P&CI)|(!P&A)";
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        when : "P&!PB";
        cell_rise (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
        cell_fall (wc_grid) {
          values ("0.0200, 0.0280, 0.0360, 0.0440", \
                  "0.0250, 0.0350, 0.0450, 0.0550");
        }
        rise_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
        fall_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!P&PB";
        cell_rise (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
        cell_fall (wc_grid) {
          values ("0.0200, 0.0280, 0.0360, 0.0440", \
                  "0.0250, 0.0350, 0.0450, 0.0550");
        }
        rise_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
        fall_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : positive_unate;
        when : "CI&!A";
        cell_rise (wc_grid) {
          values ("0.0240, 0.0400, 0.0616, 0.0720", \
                  "0.0300, 0.0500, 0.0770, 0.0900");
        }
        cell_fall (wc_grid) {
          values ("0.0240, 0.0320, 0.0400, 0.0480", \
                  "0.0300, 0.0400, 0.0500, 0.0600");
        }
        rise_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
        fall_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : negative_unate;
        when : "!CI&A";
        cell_rise (wc_grid) {
          values ("0.0240, 0.0320, 0.0400, 0.0480", \
                  "0.0300, 0.0400, 0.0500, 0.0600");
        }
        cell_fall (wc_grid) {
          values ("0.0240, 0.0400, 0.0616, 0.0720", \
                  "0.0300, 0.0500, 0.0770, 0.0900");
        }
        rise_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
        fall_transition (wc_grid) {
          values ("0.0160, 0.0240, 0.0320, 0.0400", \
                  "0.0200, 0.0300, 0.0400, 0.0500");
        }
      }
    }
  }
  cell (wc_tap) {
    area : 0.8344;
    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }
    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }
  }
}
