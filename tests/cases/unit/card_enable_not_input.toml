# the enable names the output X
name = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
class = { value = "isolation", source = "Liberty, cell group: is_isolation_cell" }

[function]
X = { value = "A & !SLEEP", source = "Verilog model, module sky130_fd_sc_hd__lpflow_inputiso0p_1: not0, and0" }

[enable]
pin = { value = "X", source = "Liberty, pin SLEEP: isolation_cell_enable_pin" }
active = { value = "high", source = "Verilog model, module sky130_fd_sc_hd__lpflow_inputiso0p_1: not0 (SLEEP)" }

[[pin]]
name = "A"
direction = { value = "input", source = "Liberty, pin A: direction" }
related_power_pin = { value = "VPWR", source = "Liberty, pin A: related_power_pin" }
related_ground_pin = { value = "VGND", source = "Liberty, pin A: related_ground_pin" }

[[pin]]
name = "SLEEP"
direction = { value = "input", source = "Liberty, pin SLEEP: direction" }
related_power_pin = { value = "VPWR", source = "Liberty, pin SLEEP: related_power_pin" }
related_ground_pin = { value = "VGND", source = "Liberty, pin SLEEP: related_ground_pin" }

[[pin]]
name = "X"
direction = { value = "output", source = "Liberty, pin X: direction" }
related_power_pin = { value = "VPWR", source = "Liberty, pin X: related_power_pin" }
related_ground_pin = { value = "VGND", source = "Liberty, pin X: related_ground_pin" }
power_down_function = { value = "(!VPWR+VGND)", source = "Liberty, pin X: power_down_function" }

[[pg_pin]]
name = "VPWR"
pg_type = { value = "primary_power", source = "Liberty, pg_pin VPWR: pg_type" }
voltage_name = { value = "VPWR", source = "Liberty, pg_pin VPWR: voltage_name" }

[[pg_pin]]
name = "VGND"
pg_type = { value = "primary_ground", source = "Liberty, pg_pin VGND: pg_type" }
voltage_name = { value = "VGND", source = "Liberty, pg_pin VGND: voltage_name" }
