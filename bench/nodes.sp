InilockDivider node capacitance
.include ilfd_fixture.inc
.include ilfd_nodes.inc
.end
