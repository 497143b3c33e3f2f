set figures {tt {phase_range_deg 69.37
