after 10000
