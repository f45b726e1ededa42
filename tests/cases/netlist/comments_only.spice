* inverter sizes, none written yet

