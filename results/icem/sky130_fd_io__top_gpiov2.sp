* ICEM supply-network model of sky130_fd_io__top_gpiov2, written by ixems icem --sample cells/sample_icem.toml
* Each subcircuit is the series R, L and C of one supply pair through its package leads, in one driver state at one corner
* No supply pair's model held within 10% of its transistor sweep; sky130_fd_io__top_gpiov2.json lists each with its errors
