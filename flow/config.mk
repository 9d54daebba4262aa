export DESIGN_NAME = twinport_port
export PLATFORM = ihp-sg13g2

# the macro's own netlist from make logic, so the flow places what the benches simulate
$(if $(PORT_NETLIST),,$(error PORT_NETLIST must name the netlist that make logic writes))
export SYNTH_NETLIST_FILES = $(PORT_NETLIST)
export SDC_FILE = $(dir $(DESIGN_CONFIG))twinport_port.sdc

export CORNERS = slow fast

# the stock power grid's straps need a core of about 54 um on a side
export CORE_UTILIZATION = 25

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the kit's delay cells add about 0.6 ns at the slow corner, more than the hold repair of go
# needs and more than its output budget leaves, so that repair gets plain buffers
export DONT_USE_CELLS += sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
