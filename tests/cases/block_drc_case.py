"""DRC report databases for the block DRC verdict, made with klayout.rdb:
`categories` empty categories, and `items` markers put in the last one."""
import klayout.db as kdb
import klayout.rdb as rdb


def write(path, categories, items=0):
    db = rdb.ReportDatabase("block_drc_case")
    db.top_cell_name = "axle_chain"
    cell = db.create_cell("axle_chain")
    cats = [db.create_category(f"rule_{i}") for i in range(categories)]
    for i in range(items):
        db.create_item(cell.rdb_id(), cats[-1].rdb_id()).add_value(
            kdb.DBox(i, 0, i + 0.1, 0.1))
    db.save(str(path))
    return path
