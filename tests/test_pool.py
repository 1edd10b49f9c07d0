from uglis import pool


def constraint_jobs(count, deck="a"):
    return [{"deck": deck, "kind": "constraint", "points": [{"related": 0.01, "constrained": 0.01}]} for _ in range(count)]


def sizes(jobs, workers):
    return sorted(len(chunk) for chunk in pool.chunks(jobs, range(len(jobs)), workers))


def test_a_large_pass_is_cut_into_six_chunks_a_worker():
    jobs = constraint_jobs(1200)
    assert len(sizes(jobs, 2)) == 2 * pool.CHUNKS_PER_WORKER


def test_a_small_pass_keeps_chunks_of_the_least_weight():
    jobs = constraint_jobs(60)
    per_chunk = -(-pool.MINIMUM_CHUNK_WEIGHT // pool.weight(jobs[0]))
    assert sizes(jobs, 2) == [60 - 2 * per_chunk, per_chunk, per_chunk]


def test_chunks_never_mix_decks_and_hold_every_job_once():
    jobs = constraint_jobs(30, "a") + constraint_jobs(5, "b")
    chunks = pool.chunks(jobs, range(len(jobs)), 2)
    assert all(len({job["deck"] for _, job in chunk}) == 1 for chunk in chunks)
    assert sorted(index for chunk in chunks for index, _ in chunk) == list(range(len(jobs)))


def test_two_jobs_that_differ_only_in_their_history_have_two_cache_entries(tmp_path):
    from uglis.cache import Cache

    cache = Cache(tmp_path)
    point = {"check": "hold", "edge": "fall", "related": 1.4, "constrained": 1.4, "pushout": -0.344}
    keys = [cache.key("deck", "constraint", [{**point, "history": history}], {"pushout_pct": 10.0})
            for history in ("closed", "open")]
    assert keys[0] != keys[1]
    for key, value in zip(keys, ([{"passfail": -0.35}], [{"passfail": -0.352}])):
        cache.put(key, value)
    assert [cache.get(key) for key in keys] == [[{"passfail": -0.35}], [{"passfail": -0.352}]]
