include $(PSMON_ROOT)/block/config.mk

export SDC_FILE = $(PSMON_ROOT)/block/hold/readout.sdc

# hold repair takes the buffer with the most delay per area among all buffers not marked dont_use,
# so every kit buffer and delay gate and every project cell but the dly cells is kept from it;
# buffer_ports still takes the sg13g2_buf_1 it is given
HOLD_CELLS = $(filter dly%,$(PSMON_CELLS))
KIT_BUFFERS = sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16 \
	sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
export DONT_USE_CELLS = $(KIT_BUFFERS) $(filter-out $(HOLD_CELLS),$(PSMON_CELLS))

# timed and repaired at the three corners that sign-off checks, because hold is worst at fast
export CORNERS = typ slow fast

# CTS takes the dly cells for clock buffers once the kit buffers are dont_use, so it gets the
# two it picks in the block run. It is rooted at the strobe net alone, because with clocks on
# the ripple stages it recurses through each toggle loop until it crashes (OpenROAD issue 9993);
# each ripple clock net has one clock sink, which CTS leaves alone anyway.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets hit_delayed \
	-buf_list {sg13g2_buf_4 sg13g2_buf_8}

# the placed design as hold repair finds it
export CTS_SNAPSHOTS = 1
