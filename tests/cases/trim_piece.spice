* stands in for a kit header or a cells netlist in the production trim cases
