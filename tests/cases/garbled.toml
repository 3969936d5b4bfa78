[study]
name = "garbled"
seed = = 7
corner = "tt
