# Report cases

Every file here except structures.toml, this page and make_report_cases.py is written by that script. It runs
`fimra run` on structures.toml and `fimra field` on the default plan, and saves each report writer's inputs and
files. The expected copies in expected/ are byte for byte what the writers made of the saved inputs, with each PNG
kept as an empty file of its name. tests/test_report_files.py writes every case again and compares.
